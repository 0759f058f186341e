# todampsizer

todampsizer sizes a Miller-compensated two-stage op-amp and its bias reference on IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos at 3.3 V, cap_cmim for the Miller capacitor, rppd for the nulling resistor), writes ngspice netlists and runs the benches. It is proved on the block `opamp`, which is taken through layout, DRC, LVS and extraction. The specification is `signoff/opamp.limits.toml`.

The first cell built is the amplifier `opamp_core`. The square-law sizer `todampsizer size` gives a first estimate from a specification file, `todampsizer tables` sweeps the kit's devices into gm/ID tables, and `todampsizer refine` sizes the amplifier on the tables and on simulation (below). Its sizes in `design/opamp_sizes.json` are the ones built and signed off. The second cell, `opamp_bias`, is the reference that feeds M8 of the amplifier and drives `bias_ok`. `size` sizes it from the specification's `bias_floor` and `bias_spread`. The top cell `opamp` holds both with a clamp switch on out, and has the ports vdd, vss, inp, inn, out, en, clamp and bias_ok. The sequencer `rtl/sequencer.v` enables the block and releases the clamp once bias_ok has risen, and the enable bench runs it with the block under ngspice d_cosim (`doc/enable.rst`).

## Getting started

Two commands do all the set-up on a fresh machine:

```
make        # checks the tools, builds netlists and layouts, runs signoff run signoff/opamp.toml
make test   # the tool's and the benches' own tests, ending with "N passed, N failed"
```

Each target checks only what it uses, installs Tcl and tcllib from Debian if they are missing, and stops with a message naming any other tool that is not on PATH. Every KLayout run of `make` and of the tests gets a temporary folder of its own under `build/tmp`, because the kit's PCell library writes fixed file names there, so two builds can run side by side. `make test` needs tclsh with tcllib, ngspice 45 or later, KLayout (for the test of the layout's record reader), signoff (for the runs of refine), Icarus Verilog (for the sequencer's testbench) and the kit. The test files that size from the gm/ID tables share one cache in `build/test-tables`, so a table is swept once in a run of `make test`. `make` needs Magic and Netgen as well.

## Sizing from a specification

`todampsizer size SPEC` follows the square-law method of the course report (Two-stage op-amp, schematic-level design, layout and post-layout simulation, Appendix). `doc/sizing.rst` gives the method, the names of a specification file and where the square law is off on SG13G2. The course report's own inputs are in `tests/cases/course_report.spec`, and the command gives the report's W/L, GBW and slew limits on them:

```
$ bin/todampsizer size tests/cases/course_report.spec
todampsizer: warning: tests/cases/course_report.spec line 16: cc of 2 pF lies below 0.22 CL (2.2 pF), so the phase margin of the square-law method is optimistic
device  type    W/L     W/L (um)  fingers  current (uA)  overdrive (V)
M1      pmos     16         16/1        2            20          0.204
M2      pmos     16         16/1        2            20          0.204
M3      nmos      8          8/1        2            20          0.200
M4      nmos      8          8/1        2            20          0.200
M5      pmos     40         40/1        4            40          0.183
M6      nmos     32         32/1        4            80          0.200
M7      pmos     80         80/1        8            80          0.183
M8      pmos     10         10/1        1            10          0.183

Cc 2 pF (cap_cmim 36.51 um square), Rz 7.5 kohm (rppd 4 x 1/7.21 um)

figure                                          value   specification  verdict
supply current                                 130 uA       <= 151 uA  met
unity-gain bandwidth, gm1/(2 pi Cc)         15.92 MHz       >= 10 MHz  met
slew rate inside, I5/Cc                       20 V/us
slew rate at the output, I7/(CL + Cc)      6.667 V/us
slew rate, the lower of the two            6.667 V/us       >= 5 V/us  met
```

The warning goes to stderr. A figure exactly at its limit is met, and a command that prints a row NOT MET exits 1 once its whole table is printed. Input that a command cannot use (a missing or empty file, an unknown name, a number without its unit or outside the range where the method holds, a key given twice in a JSON file, an option given twice or with an empty value, a size outside the kit's ranges, or an output that is an input, a folder, a device node or an unwritable place) gets one line on stderr and exit status 1, and no file is written or changed.

`--json FILE` writes the same as a sizes file that `todampsizer netlist` reads, also when a row is not met, and `todampsizer check-ratios SIZES` holds the mirror ratios and the systematic-offset condition of a sizes file to 1 %. `netlist` writes a sizes file that misses one of them, with a warning for each ratio missed. M5 and M7 are drawn as whole units of M8, and the pair and the mirror load in even finger counts, so the layout scripts draw what `size` writes. A sizes file without the reference gives `opamp_core` alone. `todampsizer help` lists the commands.

## Tables from the kit

`todampsizer tables` sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at the corners of the specification and at lengths from the kit's least to 4 um, and keeps the tables in `build/tables` (`doc/tables.rst`). `todampsizer lookup DEVICE CORNER L=LENGTH gm_id=VALUE [vds=VOLTS] [id=CURRENT]` reads them:

```
$ bin/todampsizer lookup nmos tt L=1u gm_id=15 id=5u
sg13_hv_nmos at tt, L = 1 um, VDS = 1.650 V, VSB = 0 V
vgs = 0.6815 V
gm_id = 15 /V
id_w = 0.49344 uA/um
gm_gds = 137.7
ft = 521.6 MHz
w = 10.13 um for id = 5 uA
```

## Refinement on simulation

`todampsizer refine SPEC [--from SIZES] [--config TOML] [--iterations N] [-j N] [--json FILE]` sizes opamp_core on the tables for the corners of the sign-off configuration (`signoff/opamp.toml` with its includes, or a scratch one that adds corners). It runs the bias bench of opamp_bias once at every corner for the current delivered to M8, then the ac, slew and op benches on the schematic under `signoff sim`, every bench at the specification's load and supply, and moves currents, Cc and lengths until the gain, bandwidth, phase margin, both slew rates and the supply current hold with 10 % margin at their worst corner and over 30 mismatch samples at tt. A sizing that holds then gives back the units and the Cc that its rows leave spare, down to the smallest Cc whose phase margin holds (`doc/refine.rst`). It prints the ngspice runs that it made. When it stops short, it says why, writes the best sizing to `--json` and exits 1. For every row its console and its sizes file give the worst figure, whether it meets the specification's limit and whether it holds refine's margin. Each run starts from an empty work folder (`--work`, `build/refine` unless given). With `--reference SIZES` it takes opamp_bias from a sizes file, such as the one that `todampsizer size design/opamp.spec --limits build/bias_sweep/crossings.toml` writes with the reference sized over the crossings of the range. The committed sizes in `design/opamp_sizes.json` are its output for `design/opamp.spec`, and `doc/refine.out` holds the run that wrote them.

`make score` runs refine on every `tests/cases/refine_*.spec` (`SCORE_JOBS` of them at once, 2 unless given) and rewrites the score table in `doc/refine.rst` with `tools/score.tcl`. It takes minutes per specification, so it is part of neither `make` nor `make test`.

## Tools

| Tool | Version run | Used for |
|---|---|---|
| tclsh, tcllib | 8.6.16, 2.0 | the tool `bin/todampsizer` and the tests |
| ngspice | 45 | benches and probes |
| KLayout | 0.30.8 | layout scripts in `layout/` |
| Magic, Netgen | 8.3.629, 1.5.321 | extraction and LVS, called by signoff |
| Icarus Verilog, Verilator | 13.0, 5.046 | the sequencer's testbench, and its model under ngspice d_cosim |
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction, the specification's rows on the extracted netlist, and the committed views |
| IHP SG13G2 in `$PDK_ROOT` | as installed on the CI machine | models, PCells and rule decks |

`tools/require.sh` checks that ngspice is 45 or later. The other versions are those of the machine on which `.ci/run` last passed, and are not checked.

`signoff run signoff/opamp.toml` prints a table of checks and rows and ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Repository

| Path | Holds |
|---|---|
| bin/, lib/todamp/ | the tool: `size`, `check-ratios`, `netlist`, `tables`, `lookup` and `refine` |
| design/ | the specification file of the amplifier (`opamp.spec`) and the sizes that refine wrote for it |
| cells/ | committed copies of the schematic netlists in build/cells |
| layout/ | KLayout scripts that draw the cells from their device records, and read the kit's rules and layers by name |
| benches/ | ngspice benches ac, slew, psrr, offset, op, pd, bias, startup and enable, and `conditions.sp` with the load that signoff includes in every run |
| rtl/ | the sequencer, built by `make` with Verilator into `build/sequencer` for the enable bench |
| signoff/ | configuration, the locked specification, the pending list |
| tests/ | tcltest files, own inputs in tests/cases, the patches of the `[[fault]]` entries of `signoff/opamp.toml` in tests/faults |
| doc/ | design notes (`opamp.rst`, `opamp_bias.rst`, `enable.rst`), the sizer (`sizing.rst`), the tables (`tables.rst`), refinement (`refine.rst`), the design review table, probes |

Every device of a sizes file is held to the kit's own ranges of finger width, length and finger count, read by name from the PCell library's `sg13g2_tech.json` (for example `pmosHV_maxL` of 10 um, so the reference's weak start-up device MS2 is a stack of ten 10 um devices in series). `todampsizer netlist` writes, beside each cell's netlist in `build/cells`, a device record (`opamp_core.devices.json`, `opamp_bias.devices.json`, `opamp.devices.json`) with every device's model, terminal nets and sizes in whole nm and the cell's ports. The layout scripts read only these records, so a sizes file that the reader refuses stops `make` before any layout is drawn, and the netlist and the layout take each size from the same number.

After a change of sizes, `make cells` copies the new netlists into `cells/`, because signoff's rebuilt check holds the committed copies equal to the built ones. `make probe` reruns the device probe and the Rz sweep that `doc/opamp.rst` quotes. Their committed outputs were written on the hand sizing (commit 02de12a for the device probe, e92ffd9 for the sweep), so a rerun on today's sizes gives other numbers. `doc/probe/crossing.sh` runs the benches at two crossings of the range on the extracted netlists of the last `signoff run`.

`make bias-sweep` runs the bias bench of `opamp_bias` under `signoff sim` at the 20 crossings of the range and at the corners of the sign-off, on the schematic netlists of `build/cells` (`BIAS_SWEEP_JOBS` runs at once, 2 unless given). It prints the delivered and the own current of every corner with the least, the greatest and their spread, and writes the table to `build/bias_sweep/sweep.out` (`tools/bias_sweep.tcl`, `doc/opamp_bias.rst`, Sweep over the range). With `BIAS_SWEEP_NETLIST=layout` signoff sim extracts the layout of the last `signoff run` again and runs on that.

`make bias-check` runs the same sweep on the committed netlists in `cells/` and judges its least and greatest delivered current against the corners of `signoff/opamp.toml`. A crossing counts as a corner when a corner has its process, temperature, supply and passives, whatever its name. The check fails when either extreme lies at no corner of the sign-off, and `make test` runs it as the case corners-extremes-covered of `tests/corners.test`.
