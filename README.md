# meridian-cal

meridian-cal is a self-calibrating 433.92 MHz carrier source for the OOK
transmitter of a wearable sensor chip, on SKY130. From reset it tunes an LC DCO
against the reference by time-to-voltage SAR calibration, and DONE rises
6.63 us after reset release at 433.92 MHz. The specification asks for the
code nearest the reference within one 330 kHz code; what the search leaves is
measured at every corner as residual_codes, the final frequency minus the
target in steps of the final code (Results).

The DCO is divided by 128 and compared, period against period, with the
reference (f_target/128, 3.39 MHz) in a dual-edge phase detector. A cascoded
charge pump integrates the falling-edge and rising-edge pulses of the first
reference period on one 2 pF MIM capacitor (VA) and those of the second on its
twin (VB), with the same current, so that VB - VA = 2I(T_DIV - T_REF)/C. A
StrongARM comparator weighs VA against VB to decide whether the DCO is fast or
slow, and the SAR logic sets the 7-bit code MSB first, one bit every three
reference periods. Between trials both capacitors are equalised and returned
to a buffered copy of VR. Trials run with the half-LSB cell off, and HALF is
switched on with DONE, so the search rounds to the nearer of two codes. The
array is built of unit MIM cells, 2^k to bit k, whose plates are biased
through weak NMOS devices so that an off cell keeps under 10% of its
capacitance, and HALF switches half of bit 0's measured weight.

```
 REF --> refbuf --+---------------------------+
                  v                           v
 IBIAS > bias --> dco --> div4 --> div32 --> tvc (pd > cp > comp) --> sar --> CODE[6:0], DONE
            ^      ^ TANKP/N  (TSPC)  (logic,     ^                    |
            |      |  coil lump, Q 10  retimed)   +-- CTRL, SELA, SELB, PD_EN, COMP_CLK
 BAND[1:0] -+      +- CODE, HALF <-------------------------------------+
                  launch (REFD) <-- release and hold requests ---------+
                    +--> HOLD (prescaler, counter, pump reset)
```

HOLD's release is launched by a static transistor-level flop clocked by the
buffered reference (`cells/launch.spice`), outside the logic. The logic
raises a release request at the REF fall before each release, the flop
samples it on the rising edge and lowers HOLD there, and HOLD rises with the
logic's hold request at 5T/2. The routed logic's delays therefore reach only
the request, half a period ahead of the edge, and never the offset delta.

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating
conditions, how a calibration runs, the model and every result with its
run.

The time-to-voltage path (pd, cp, comp) is drawn by `layout/tvc.py`, a short
klayout.db script that writes `build/gds/` at build time
(`doc/plots/tvc_layout.png`). The pump's source and sink are common-centroid
with their mirror references, the comparator's input pair is a cross-quad,
and VA and VB are interleaved 0.5 pF MIM units. Every sign-off run simulates
the netlist that Magic extracts from this layout. The other blocks are
simulated as schematics.

## Results

**Fourth release, not signed off.** `.ci/run` on a clean clone of commit
23d7c8b took 185 minutes and 1252 CPU minutes on eight cores, past the
120-minute limit, and ended SIGNOFF FAIL on `signoff/meridian_cal.toml`:
every search cost 64 to 68 CPU minutes, so all five calibrate runs passed
their 110-minute limit and the calibrate rows gave no value. The model
bench, the block benches, the faults and `signoff/tvc.toml` passed. The
table below is the third release's, on commit 50d6cc5, and does not describe
the unit-cell array. For this circuit: the model's block runs give HALF
0.511, 0.528 and 0.495 of bit 0, the worst carry step within 2.9% of its
neighbours' mean, and a 99th-percentile residual over the band of 190, 234
and 164 kHz at tt, ss_cold and ff_hot (`make model-parameters`); the sweep's
step runs from 282 to 361 kHz, mean 320 kHz (`make sweep`), and the model
lies within 3.0 kHz of it at every code; the records of `make review-warp`
and `make review-bias` hold the pre-warp and bias figures.

The datasheet (`doc/datasheet.rst`) holds every result with its run. The
table here is the summary. "Extracted" means that pd, cp and comp ran from
the netlist that Magic extracts from their layout (capacitance only) and the
other blocks from their schematics; kit cells are extracted from the kit's
layout. "Model" is the Python model with parameters from block runs at the
same corner. "CI" is the sign-off run of `make check` by `.ci/run` on a clean
clone of commit 50d6cc5 with an empty HOME, whose figures signoff writes to
`build/signoff/meridian_cal/spec/values.csv`; it ended SIGNOFF PASS on both
configurations. "sim" is a run of `signoff sim signoff/meridian_cal.toml` on
the circuits and logic of commit 0ba34e2, which no later commit changes. A
`make` target named in the table keeps its result in `doc/records/`.

| Figure | Value | Limit | Netlist | Run |
|---|---|---|---|---|
| Target margin at 433.92 MHz, tt, ss_cold, ff_hot | 109.5, 27.5, 203.0 kHz (codes 63, 73, 63) | at least 0 | extracted | CI, calibrate |
| Target margin at tt, 433.05 and 434.79 MHz | 39.6 and 184.5 kHz (codes 66 and 61) | at least 0 | extracted | CI, calibrate |
| Search time from reset release, every corner | 6.627 us | at most 8.5 us | extracted | CI, calibrate |
| Calibration-mode supply current, tt | 1.627 mA | at most 3.4 mA | extracted | CI, calibrate |
| Supply pushing at the final code, tt, ss_cold, ff_hot | 0.657, 1.567, 0.472 MHz/V | at most 5 MHz/V (stretch) | extracted | CI, calibrate |
| delta in the last trial, tt, ss_cold, ff_hot | +0.821, +0.317, -0.763 ns | within 2.5 ns | extracted | CI, calibrate |
| Model's final code against the transistors', 433.92 MHz, tt, ss_cold, ff_hot | 63 and 63, 74 and 73, 63 and 63 (code_error 0, 1, 0) | within 1 code | model, extracted | CI, calibrate |
| Model's final code against the transistors', tt, 433.05 and 434.79 MHz | 66 and 66, 61 and 61 | | model, extracted | CI, calibrate |
| Model residual, 99th percentile of 1,000 draws, 433.92 MHz, tt, ss_cold, ff_hot | 466.6, 377.8, 47.4 kHz | at most 500 kHz (stretch) | model | CI, model |
| Smallest DCO step at a carry of the code, tt, ss_cold, ff_hot | 428.5, 501.1, 368.5 kHz | at least 0 | model | CI, model |
| Code shift under 50 mV ripple at 45 deg, tt, ss_cold, ff_hot | 0, 0, 0 | at most 1 | extracted | CI, ripple |
| Code shift under 50 mV ripple at 45, 135, 225, 315 deg, tt | 0, 0, 0, 0 (every search ends on code 63) | at most 1 | extracted | `make ripple-phases` |
| Logic bench, 320 targets drawn from the model, and reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | CI, logic |
| Worst setup and hold slack, slow and fast, 5% derate; route violations | 1.110 and 0.139 ns; 0 | at least 0; 0 | routed on sky130_fd_sc_hd | CI, flow |
| Planted DCO fault (bit 5 drawn at bit 4's size), tt | the model's weight of bit 5 falls from 44.25 to 21.45 times bit 0's, its residual rises from 467 to 5993 kHz; the search still ends on code 63 with the model (code_error 0), now at 439.92 MHz, and the target margin stays 101.4 kHz. Row array_monotonic catches it: the model's step from code 31 to 32 is -5392 kHz, against +538.9 kHz without the fault | | model, extracted | sim model and sim calibrate on a copy with `tests/faults/dco_bit5_at_bit4_size.patch` |
| Threshold over 30 mismatch samples, ss_cold and ff_hot | 3-sigma bounds -36.0 to +17.4 and -35.1 to +18.2 ps | within 112 ps; 90 ps at ff_hot | extracted | CI, threshold |
| Zero-mismatch threshold of the drawn path, tt, ss_cold, ff_hot | -7.8, -10.9, -10.9 ps | within 112 ps | extracted | CI, `signoff/tvc.toml` |
| Magic DRC and netgen LVS of pd, cp and comp | clean | clean | drawn | CI, `signoff/tvc.toml` |
| Comparator offset sigma, memory, decision time | 0.50 to 0.58 mV, at most 0.01 mV, at most 12.2 ns | 1.0 mV, 0.1 mV, 20 ns | extracted | CI, comp_offset |
| f(code 8) and f(code 119) of the selected band, tt, ss_cold, ff_hot | at least 450.44 and at most 418.54 MHz | 434.79 and 433.05 MHz | schematic | CI, band |
| DCO start-up to 90%, codes 0 and 127, ss_cold | 60.4 and 70.4 ns | at most 200 ns | schematic | CI, startup |
| Dump buffer phase margin | at least 88.9 deg | at least 60 deg | extracted | CI, stability |
| Planted faults | all four caught: dco_startup, array_monotonic, logic_bench, and LVS for the layout fault | caught | | CI, faults |
| Code step at tt, mean, smallest, largest | 330.2, 178.0, 584.0 kHz | | schematic (DCO alone) | `make sweep` of the first release |
| Transistors in the search | 247 in the schematics | | schematic | `python3 -m meridian_cal.netlist` |
| CPU minutes of one search | 28.9 at tt alone (second release); 34.1 to 35.6 in CI | budget 20 alone (missed) | extracted | `make review-cpu`; CI, calibrate and ripple |
| Wall time of the whole CI on 8 cores | 102.2 minutes (6132 s); a model run at tt shared the cores for its first 20 minutes | budget 90 (missed), limit 120 | | CI |

The review runs of the second release (`make review-threshold`,
`review-saturation`, `review-sign`, `review-duty`, `review-solver`,
`review-split`, `review-rounding`, `review-cpu` and `make crossings`) ran on
the same drawn path and DCO, and their records are in `doc/records/`.

Not met: one search costs more than its budget of 20 CPU minutes, because
device bypass, which made it cheaper, put the threshold bench up to 113 ps
off its settled figure, and CI took 102.2 minutes against its budget of 90.
Eleven searches, each with the model's block runs of its calibrate run
beside it, fill the eight cores for the first 55 minutes. The model found why the searches end a code higher
in frequency than the nearest code at some targets: HALF lowers the
frequency by only 0.2 to 0.3 of bit 0's weight, and the array's step at the
63/64 boundary is 580 kHz (design notes, "HALF adds a fifth of a code"). The
margin rows hold, but the residual at 433.92 MHz is about 450 kHz.

## Running it

On a fresh machine with the SKY130 PDK under `PDK_ROOT`, ngspice 45, Verilator
and `signoff` on the path, this runs one calibration at typical (tt, 1.8 V,
27 C) and prints the final code (final_code), its frequency with HALF on
(f_final_mhz) and the search time (t_search_us):

    make calibrate

This runs every test, then the sign-off on every configuration in `signoff/`
(it is the command that `.ci/run` calls after installing the packages):

    make check

Both commands were tried on a fresh clone with an empty HOME: `make check`
is what CI runs, and `make calibrate` built the logic and the layout and
started its DCO runs, where it was stopped.

`make test` runs the unit tests alone. `make model` runs the model's block
runs and its 1,000 draws at typical, `make -j3 model-parameters` does so at
every corner and writes the parameters into `tests/cases/`, `make
logic-bench` runs the logic's bench and reset test in Icarus, and `make flow`
the OpenROAD flow of the logic.
`make ripple-phases` runs the rippled search at four phases against REF at
typical and records the code shift at each in `doc/records/review_phases.txt`.
`make search-record SEARCH_RUN=folder` keeps a search's events in
`doc/records/search_tt.csv`, and `make plots` redraws the datasheet's curves
from a sign-off run (`SIGNOFF_RUN`), that record, the phases record and the
committed model parameters. `make sweep` measures all 128 codes at typical
and writes `doc/records/sweep_tt.csv`, with the step to the next code, and
`doc/plots/tuning_tt.png`. `make gds` draws pd, cp and comp into
`build/gds/`, and `make layout-plot` redraws `doc/plots/tvc_layout.png`.
The review runs (`make review-threshold`, `review-saturation`, `review-sign`,
`review-duty`, `review-solver`, `review-split`, `review-rounding`,
`review-cpu`, `review-ripple-half`, `review-warp` and `review-bias`) and
`make crossings` run outside CI and write their results, failures too, to
`doc/records/`, each with signoff's own figure and verdict lines as printed.
A review run fails when signoff exits with an error.

## Sign-off

The project needs the sign-off command `signoff`, which runs the benches at
the corners and holds each figure to the specification's limits in
`signoff/meridian_cal.limits.toml` (an equal copy of the locked limits, which
`signoff/meridian_cal.toml` includes). Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints. That list also names every part of
the specification that is not built yet. `make check` runs both
configurations: `signoff/meridian_cal.toml` (the circuit, its blocks and
their rows) and `signoff/tvc.toml` (the drawn pd, cp and comp: Magic DRC,
netgen LVS, the zero-mismatch threshold of the extracted path, and a planted
layout fault that LVS must catch).

Four faults are planted, each a patch in `tests/faults/` that signoff applies
to a copy: the DCO's tail drawn with three units (row dco_startup), bit 5 of
the array holding bit 4's unit capacitors (row array_monotonic, on the
model's step at each carry of the code; it also moves the model's weight of
bit 5 and its residual), the SAR's keep and clear swapped (row logic_bench),
and a missing via in the pump's layout (LVS of `signoff/tvc.toml`). The
pending list holds two findings of the design review, 33 and 34, whose fixes
wait for the release that draws the DCO.

## OpenROAD flow of the logic

The SAR controller and the divide-by-32 counter are placed and routed on
sky130_fd_sc_hd by the stock OpenROAD flow scripts, configured in
`flow/config.mk` and constrained by `flow/constraint.sdc`. You run it with
`make flow`, or with `python3 -m meridian_cal.flow` from the project's root.
It builds from scratch in `build/flow/` in about two minutes on four cores.
The flow repairs timing at two Liberty corners, ss at 1.60 V and ff at
1.95 V, both at -40 C, because the kit has no view at 1.62 or 1.98 V and
these are the nearest slow and fast ones. After routing, `flow/signoff.tcl`
loads the final database, reads both corners, the flow's extracted
parasitics and the committed SDC, and applies a 5% early and late derate.
It prints the worst setup and hold slack over both corners (setup_slack_ns,
hold_slack_ns) and the violations that the detailed router left
(route_violations). The SAR is timed on the falling edge of ref_clk
(295 ns), the counter on pclk, constrained at 8.0 ns, and div_d against the
falling pclk edge at which it is retimed outside the logic. rst_n and hold
are asynchronous, so they are bounded by a maximum delay instead of a
recovery check. The flow's `make lvs` fails as installed, so it is not used,
and the routed block gets no DRC or LVS of its own. When a tool is missing, a
stage fails or a report can't be read, the command exits with an error and
prints no figure, and the logs are in `build/flow/`. It also fails without
the routed SPEF (it never falls back to parasitics estimated after
placement), on any driver that the SPEF leaves unannotated on a net, and on
any check_setup finding beyond rst_n and hold having no input delay, which
are the asynchronous exception. Output pins that drive no net, the clock
tree's dummy loads and the tie cells' unused outputs, are listed and
allowed.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level meridian_cal |
| layout/ | the klayout.db script that draws pd, cp and comp, and its picture |
| rtl/ | the SAR controller and the divide-by-32 counter in SystemVerilog |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for the logic |
| benches/ | ngspice decks of the benches, and the logic's Icarus testbench |
| meridian_cal/ | the model's equations (model.py), the runs and decks of the whole circuit (bench.py) and of the model's blocks (blocks.py), the commands that signoff runs (commands.py), the logic bench, the flow script, the sweep, the measurements, the plots, the review runs and the crossings |
| tests/ | unit tests, the planted faults (tests/faults/) and the project's own test inputs (tests/cases/) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design notes, the review table, records and plots |

## Packages

`.ci/run` installs `make` and `patch` with apt-get, and numpy, scipy, pytest,
matplotlib and klayout (the Python module of KLayout, for the layout script)
with pip. ngspice 45, Verilator, Icarus Verilog (`iverilog` and `vvp`),
OpenROAD with Yosys (read_slang built in), the OpenROAD flow scripts under
`FLOW_HOME` (`.ci/run` takes `/opt/orfs/flow` when it is unset), the SKY130
PDK with sky130_fd_sc_hd, and `signoff` are expected on the machine. Every
package that the specification names is served.
