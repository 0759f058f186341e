# todampsizer

todampsizer sizes a Miller-compensated two-stage op-amp and its bias reference on IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos at 3.3 V, cap_cmim for the Miller capacitor, rppd for the nulling resistor), writes ngspice netlists and runs the benches. It is proved on the block `opamp`, which is taken through layout, DRC, LVS and extraction. The specification is `signoff/opamp.limits.toml`.

The first cell built is the amplifier `opamp_core`, with a hand sizing in `design/opamp_sizes.json`. The reference, the sequencer and the sizer come later. Until the reference is placed, the top cell `opamp` has an `ibias` input that the benches feed at the least current of the budget.

## Getting started

Two commands do all the set-up on a fresh machine:

```
make        # checks the tools, builds netlists and layouts, runs signoff run signoff/opamp.toml
make test   # the tool's and the benches' own tests, ending with "N passed, N failed"
```

Both install Tcl and tcllib from Debian if they are missing and stop with a message naming any EDA tool that is not on PATH.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6, tcllib | the tool `bin/todampsizer` and the tests |
| ngspice 45 | benches and probes |
| KLayout | layout scripts in `layout/` |
| Magic, Netgen | extraction and LVS, called by signoff |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification's rows on the extracted netlist, and the committed views |
| IHP SG13G2 in `$PDK_ROOT` | models, PCells and rule decks |

`signoff run signoff/opamp.toml` prints a table of checks and rows and ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Repository

| Path | Holds |
|---|---|
| bin/, lib/todamp/ | the tool (`todampsizer netlist` so far) |
| design/ | sizes of the amplifier |
| cells/ | committed copies of the schematic netlists in build/cells |
| layout/ | KLayout scripts that draw the cells from the sizes |
| benches/ | ngspice benches ac and slew |
| signoff/ | configuration, the locked specification, the pending list |
| tests/ | tcltest files, own inputs in tests/cases, fault patches in tests/faults |
| doc/ | design notes (`opamp.rst`), the design review table, the device probe |

After a change of sizes, `make cells` copies the new netlists into `cells/`, because signoff's rebuilt check holds the committed copies equal to the built ones. `make probe` reruns the device probe and the Rz sweep that `doc/opamp.rst` quotes.
