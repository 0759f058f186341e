#!/usr/bin/env bash
set -u

missing=0
least_ngspice=45

fail() {
    echo "require: $1" >&2
    missing=1
}

for need in "$@"; do
    case $need in
        tcl)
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
                fi || fail "could not install ${packages[*]}"
            fi
            ;;
        ngspice)
            if ! command -v ngspice >/dev/null 2>&1; then
                fail "ngspice is not on PATH; install ngspice $least_ngspice or later"
                continue
            fi
            version=$(ngspice -v 2>&1 | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -n 1)
            if [ -z "$version" ]; then
                fail "ngspice -v printed no version"
            elif [ "$version" -lt "$least_ngspice" ]; then
                fail "ngspice $version is older than $least_ngspice, which the benches' control scripts need"
            fi
            ;;
        kit)
            if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ]; then
                fail "PDK_ROOT must name a folder holding ihp-sg13g2"
            fi
            ;;
        klayout | signoff | magic | netgen | iverilog | verilator)
            command -v "$need" >/dev/null 2>&1 || fail "$need is not on PATH; install it before running make"
            ;;
        *)
            fail "unknown requirement '$need'"
            ;;
    esac
done

exit $missing
