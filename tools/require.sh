#!/usr/bin/env bash
set -u

missing=0

# DEBIAN PACKAGES
packages=()
command -v tclsh >/dev/null 2>&1 || packages+=(tcl)
echo 'package require json; package require tcltest' | tclsh >/dev/null 2>&1 || packages+=(tcllib)
if [ ${#packages[@]} -gt 0 ]; then
    echo "require: installing ${packages[*]}"
    if [ "$(id -u)" = 0 ]; then
        apt-get install -y -q "${packages[@]}" >/dev/null || { apt-get update -q >/dev/null && apt-get install -y -q "${packages[@]}" >/dev/null; }
    else
        sudo apt-get install -y -q "${packages[@]}" >/dev/null
    fi || { echo "require: could not install ${packages[*]}" >&2; missing=1; }
fi

# EDA TOOLS
for tool in ngspice klayout signoff magic netgen; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "require: $tool is not on PATH; install it before running make" >&2
        missing=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "require: PDK_ROOT must name a folder holding ihp-sg13g2" >&2
    missing=1
fi

exit $missing
