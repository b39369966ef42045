# meridian-cal

meridian-cal is a self-calibrating 433.92 MHz carrier source for the OOK
transmitter of a wearable sensor chip, on SKY130. From reset it tunes an LC DCO
to within one 330 kHz coarse code of the code nearest the reference, by
time-to-voltage SAR calibration, in about 6.6 us.

The DCO is divided by 128 and compared, period against period, with the
reference (f_target/128, 3.39 MHz) in a dual-edge phase detector. A cascoded
charge pump integrates the falling-edge and rising-edge pulses of the first
reference period on one 2 pF MIM capacitor (VA) and those of the second on its
twin (VB), with the same current, so that VB - VA = 2I(T_DIV - T_REF)/C. A
StrongARM comparator weighs VA against VB to decide whether the DCO is fast or
slow, and the SAR logic sets the 7-bit code MSB first, one bit every three
reference periods. Between trials both capacitors are equalised and returned
to a buffered copy of VR. Trials run with the half-LSB cell off, and HALF is
switched on with DONE, so the search rounds to the nearest code.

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

The run that made each figure is named beside it, with the netlist it
simulated. "Extracted" means that pd, cp and comp ran from the netlist that
Magic extracts from their layout (capacitance only) and the other blocks from
their schematics; "schematic" means every block from its schematic. Kit cells
are extracted from the kit's layout in both. "CI" is the sign-off run of
`make check` on a clean clone of commit ed07f5d, whose figures signoff writes
to `build/signoff/meridian_cal/spec/values.csv` and
`build/signoff/tvc/spec/values.csv`. A `make review-*` or `make crossings` run
keeps its result in `doc/records/`. `sim` stands for a run of
`signoff sim signoff/meridian_cal.toml`, made once and not kept.

| Figure | Value | Limit | Netlist | Run |
|---|---|---|---|---|
| Target margin at tt, 433.05, 433.92 and 434.79 MHz | 39.6, 109.5 and 184.5 kHz (codes 66, 63 and 61) | at least 0 | extracted | CI, calibrate |
| Target margin at 433.92 MHz, ss_cold and ff_hot | 27.5 kHz (code 73) and 203.0 kHz (code 63) | at least 0 | extracted | CI, calibrate |
| Search time from reset release, 433.92 MHz at every corner | 6.627 us (6.614 to 6.641 us over every calibrate run) | at most 8.5 us | extracted | CI, calibrate |
| Calibration-mode supply current, tt | 1.627 mA | at most 3.4 mA | extracted | CI, calibrate |
| Supply pushing at the final code, tt, ss_cold, ff_hot | 0.657, 1.567, 0.472 MHz/V | at most 5 MHz/V (stretch) | extracted | CI, calibrate |
| delta in the last trial, tt, ss_cold, ff_hot | -1.478, +0.320, -0.760 ns | within 2.5 ns | extracted | CI, calibrate |
| Code shift under 50 mV ripple, tt, ss_cold, ff_hot | 0, 0, 0 codes | at most 1 | extracted | CI, ripple |
| f(code 8) of the selected band, tt, ss_cold, ff_hot | 453.48, 460.82, 450.44 MHz | at least 434.79 MHz | schematic | CI, band |
| f(code 119) of the selected band, tt, ss_cold, ff_hot | 416.87, 417.87, 418.54 MHz | at most 433.05 MHz | schematic | CI, band |
| DCO start-up to 90%, codes 0 and 127, ss_cold | 60.4 and 70.4 ns | at most 200 ns | schematic | CI, startup |
| Dump buffer phase margin, reset on and off, tt, ss_cold, ff_hot | 89.1 and 110.5, 90.7 and 128.2, 88.9 and 101.0 deg | at least 60 deg | extracted | CI, stability |
| Threshold over 30 mismatch samples, ss_cold and ff_hot | -9.3 and -8.4 ps mean, 8.9 and 8.9 ps sigma (3-sigma bounds -36.0 to +17.4 and -35.1 to +18.2 ps) | within 112 ps; 90 ps at ff_hot | extracted | CI, threshold |
| Zero-mismatch threshold of the drawn path alone, tt, ss_cold, ff_hot | -7.8, -10.9, -10.9 ps | within 112 ps | extracted | CI, `signoff/tvc.toml` |
| Magic DRC and netgen LVS of pd, cp and comp | clean, 3 of 3 each; the planted missing via (`tests/faults/cp_missing_px_via.patch`) fails LVS | clean | drawn | CI, `signoff/tvc.toml` |
| Comparator offset sigma over 30 samples, after a decision high, tt, ss_cold, ff_hot | 0.517, 0.503, 0.584 mV (after a decision low the same within 0.001 mV) | at most 1.0 mV | extracted | CI, comp_offset |
| Comparator memory (offset after high minus after low), tt, ss_cold, ff_hot | 0, 0.010, 0 mV | at most 0.1 mV | extracted | CI, comp_offset |
| Comparator decision time, 0.1 mV beyond its offset, lowest common mode | 7.0, 12.2, 5.2 ns | at most 20 ns | extracted | CI, comp_offset |
| Threshold over 30 mismatch samples, ss_cold and ff_hot | -8.9 and -9.9 ps mean, 8.46 and 8.01 ps sigma (3-sigma bounds -34.2 to +16.5 ps) | within 112 ps; 90 ps at ff_hot | schematic | sim `threshold --schematic --samples 30 --corner ss_cold,ff_hot` on commit e418fef |
| Zero-mismatch threshold after a saturating trial, delta -2.5 and +2.5 ns | tt -10.9 and +4.7, ss_cold -10.9 and +1.6, ff_hot -10.9 and +4.7 ps | | extracted | `make review-threshold` |
| Threshold after a saturating trial of each sign (VB low, VB high) | tt -7.8 and -10.9, ss_cold and ff_hot -10.9 and -10.9 ps | | extracted | `make review-saturation` |
| Decision one code fast and one code slow (224 ps), VA - VB at the decision | Q as expected at every corner; +12.2 to +14.9 and -13.2 to -16.0 mV | | extracted | `make review-sign` |
| Threshold shift from a 0.1% REF duty-cycle error, tt | -0.4 ps | within 5 ps | extracted | `make review-duty` |
| Threshold at the search's solver settings against settled | +0.0 ps at 15 and 20 ps steps at every corner (the search runs at 15 ps) | within 20 ps | extracted | `make review-solver` |
| Threshold sigma, comparator against the rest | ss_cold 8.9 ps, of which the comparator 8.8 ps and the rest 1.4 ps; ff_hot 8.9 ps: 8.5 and 2.6 ps (quadrature) | | extracted | `make review-split SPLIT_RUN=build/ci_signoff/meridian_cal`, a copy of the sample logs of CI |
| Rounding runs, tt, targets 0.1 code above and below code 64 (433.849 and 433.770 MHz) | no margin: both runs hit the bench's 110-minute limit in their DCO runs, while CI and other review runs shared the cores; their logs show final codes 63 and 64, where 64 is nearest for both | at least 0 | extracted | `make review-rounding` (failed, recorded) |
| Blocks' shortest benches at eight crossings of the ranges | every bench ran and every row was met at all eight: f(code 8) at least 448.4 MHz, f(code 119) at most 424.1 MHz, start-up at most 86.6 ns (sf_cold), phase margin at least 89.2 deg, zero-mismatch threshold -10.9 to -7.8 ps, comparator decision at most 12.3 ns, memory 0 mV | the rows of each bench | extracted | `make crossings` |
| Code step at tt, mean, smallest, largest | 330.2, 178.0, 584.0 kHz | | schematic (DCO alone) | `make sweep` of the first release (tuning curve in `doc/plots/tuning_tt.png`) |
| Transistors in the search | 221 in the schematics, 288 in the extracted netlist | | both | `python3 -m meridian_cal.netlist`; the extracted count read from the netlists of `make review-cpu` |
| CPU minutes of one search at tt, run alone | 28.9 | budget 20 (missed) | extracted | `make review-cpu` |
| CPU minutes of one search in CI, eleven searches on eight cores | 31.9 to 33.4 | budget 20 (alone) | extracted | CI, calibrate and ripple |
| Wall time of the whole CI on 8 cores | 97.3 minutes (5838 s); review runs shared the cores for its first 45 minutes | budget 90, limit 120 | | `.ci/run` on a clean clone, commit ed07f5d |

Both configurations were run by CI: `signoff/tvc.toml` ends SIGNOFF PASS, and
`signoff/meridian_cal.toml` ends SIGNOFF OPEN, with every row met at every
corner but the third release's (model_agreement, logic_bench, logic_reset and
the three flow rows), which stand in `signoff/pending`. Not met: one search
costs 28.9 CPU minutes alone at tt, over its budget of 20, because device
bypass, which made it cheaper, put the threshold bench up to 113 ps off its
settled figure; and CI took 97.3 minutes against an aim of 90, part of that
because review runs shared the machine. Every search in CI ended one code
higher in frequency than the first release's, so two margins are thin
(27.5 kHz at ss_cold and 39.6 kHz at 433.05 MHz). Of that bias, 61 kHz is the
15 ps step's trapezoidal error in the DCO; the rest is not traced yet (design
notes, "Search ends a code high in frequency").

## Running it

On a fresh machine with the SKY130 PDK under `PDK_ROOT`, ngspice 45, Verilator
and `signoff` on the path, this runs one calibration at typical (tt, 1.8 V,
27 C) and prints the final code (final_code), its frequency with HALF on
(f_final_mhz) and the search time (t_search_us):

    make calibrate

This runs every test, then the sign-off on every configuration in `signoff/`
(it is the command that `.ci/run` calls after installing the packages):

    make check

`make test` runs the unit tests alone. `make model` runs the model's block
runs and its 1,000 draws at typical, `make logic-bench` the logic's bench and
reset test in Icarus, and `make flow` the OpenROAD flow of the logic.
`make ripple-phases` runs the rippled search at four phases against REF at
typical and records the code shift at each in `doc/records/review_phases.txt`.
`make plots` redraws the datasheet's curves from a sign-off run
(`SIGNOFF_RUN`), a search run (`SEARCH_RUN`), the phases record and the
committed model parameters. `make sweep`
measures all 128 codes at typical and writes `doc/records/sweep_tt.csv` and
`doc/plots/tuning_tt.png`. `make gds` draws pd, cp and comp into
`build/gds/`, and `make layout-plot` redraws `doc/plots/tvc_layout.png`.
The review runs (`make review-threshold`, `review-saturation`, `review-sign`,
`review-duty`, `review-solver`, `review-split`, `review-rounding` and
`review-cpu`) and `make crossings` run outside CI and write their results,
failures too, to `doc/records/`.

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
prints no figure, and the logs are in `build/flow/`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level meridian_cal |
| layout/ | the klayout.db script that draws pd, cp and comp, and its picture |
| rtl/ | the SAR controller and the divide-by-32 counter in SystemVerilog |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for the logic |
| benches/ | ngspice decks of the benches, and the logic's Icarus testbench |
| meridian_cal/ | the bench driver of the searches, the model and its block runs, the logic bench, the flow script, the sweep, the measurements, the plots, the review runs and the crossings |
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
