# meridian-cal

meridian-cal is a self-calibrating 433.92 MHz carrier source for the OOK
transmitter of a wearable sensor chip, on SKY130. From reset it tunes an LC DCO
to within one 330 kHz coarse code of the code nearest the reference, by
time-to-voltage SAR calibration, in about 6.6 us.

The DCO is divided by 128 and compared, period against period, with the
reference (f_target/128, 3.39 MHz) in a dual-edge phase detector. A cascoded
charge pump integrates the falling-edge and rising-edge pulses of two
consecutive periods on a 2 pF MIM capacitor, with weights (-, -, +, +) over
F1, R1, F2 and R2, so that the net charge is 2I(T_DIV - T_REF). A StrongARM
comparator, referred to a replica capacitor, decides whether the DCO is fast or
slow, and the SAR logic sets the 7-bit code MSB first, one bit every three
reference periods. Trials run with the half-LSB cell off, and HALF is switched
on with DONE, so the search rounds to the nearest code.

```
 REF --> refbuf -------------------------------+
                                               v
 IBIAS > bias --> dco --> div4 --> div32 --> tvc (pd > cp > comp) --> sar --> CODE[6:0], DONE
            ^      ^ TANKP/N  (TSPC)  (logic,     ^                    |
            |      +- coil lump, Q 10  retimed)   +-- CTRL, SWAP, PD_EN,
 BAND[1:0] -+   CODE, HALF <--------------------  CP_RST, COMP_CLK, HOLD <+
```

## Results

Every figure below comes from the schematic (transistor-level netlists with
junction areas and estimated wire loads, kit cells extracted from the kit's
layout), not from an extracted layout or a model. The run that made each is
named beside it. "CI" is the sign-off run of `make check` on a clean clone of
commit a96abf0, whose figures signoff writes to
`build/signoff/meridian_cal/spec/values.csv`, and `sim` stands for
`signoff sim signoff/meridian_cal.toml`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Target margin at tt, 433.05, 433.92 and 434.79 MHz | 175.7, 326.5 and 186.7 kHz (codes 67, 64 and 62) | at least 0 | CI, calibrate |
| Target margin at 433.92 MHz, ss_cold and ff_hot | -669.9 kHz (code 71, missed) and 202.0 kHz (code 63) | at least 0 | CI, calibrate |
| Search time from reset release, every calibrate run | 6.614 to 6.641 us | at most 8.5 us | CI, calibrate |
| Calibration-mode supply current, tt | 1.545 mA | at most 3.4 mA | CI, calibrate |
| Supply pushing at the final code, tt, ss_cold, ff_hot | 0.561, 1.487, 0.473 MHz/V | at most 5 MHz/V (stretch) | CI, calibrate |
| delta in the last trial, tt, ss_cold, ff_hot | -0.518, -0.825, -0.764 ns | within 2.5 ns | CI, calibrate |
| Code shift under 50 mV ripple, tt, ss_cold, ff_hot | 0, 0, 0 codes | at most 1 | CI, ripple |
| f(code 8) of the selected band, tt, ss_cold, ff_hot | 453.48, 460.82, 450.43 MHz | at least 434.79 MHz | CI, band |
| f(code 119) of the selected band, tt, ss_cold, ff_hot | 416.87, 417.87, 418.54 MHz | at most 433.05 MHz | CI, band |
| DCO start-up to 90%, codes 0 and 127, ss_cold | 60.5 and 70.2 ns | at most 200 ns | CI, startup |
| Dump buffer phase margin, tt, ss_cold, ff_hot | 131.1, 141.2, 122.2 deg | at least 60 deg | CI, stability |
| Threshold over 30 mismatch samples, ss_cold | +173.0 ps mean, 106.1 ps sigma (missed) | within 112 ps (mean and 3 sigma) | CI, threshold |
| Threshold over 30 mismatch samples, ff_hot | +76.9 ps mean, 72.9 ps sigma (missed) | within 112 ps, and 90 ps by the project's row | CI, threshold |
| Threshold at zero mismatch, tt, ss_cold, ff_hot | +82.8, +176.6, +85.9 ps | | `make review-threshold` |
| Threshold shift from a 0.1% REF duty-cycle error, tt | -6.2 ps (missed) | within 5 ps | `make review-duty` |
| Rounding runs, tt, targets 0.1 code above and below code 64 | code 64 with 255.8 kHz, code 65 with 39.5 kHz | at least 0 | `make review-rounding` |
| Code step at tt, mean, smallest, largest | 330.2, 178.0, 584.0 kHz | | `make sweep` (tuning curve in `doc/plots/tuning_tt.png`) |
| Transistors in the search | 211 | budget 200 | `python3 -m meridian_cal.netlist` |
| CPU minutes of one search, eleven searches on eight cores | 43.4 to 45.6 | budget 30 | CI, calibrate and ripple |
| CPU minutes of one search, tt and ss_cold, two searches at once | 34.5 and 34.5 | budget 30 | `make review-cpu` |
| Wall time of the whole CI on 8 cores | 90.8 minutes (5446 s) | budget 90 | `.ci/run` on a clean clone, commit a96abf0 |

The calibration misses at ss_cold, where the search ends about three codes
from the code nearest the target, and the threshold misses its row at both
corners. The threshold misses because the pump's source and sink steps
differ by a few percent at the corners, and mismatch spreads it by 73 to
106 ps (one sigma). At ss_cold that explains about one of the three codes, and
the rest has not been traced yet. These rows stand in `signoff/pending` with
their figures.
The search is over its budgets of 200 transistors and 30 CPU minutes, and CI
takes a minute more than its 90-minute aim, because eleven searches share
eight cores.

## Running it

On a fresh machine with the SKY130 PDK under `PDK_ROOT`, ngspice 45, Verilator
and `signoff` on the path, this runs one calibration at typical (tt, 1.8 V,
27 C) and prints the final code (final_code), its frequency with HALF on
(f_final_mhz) and the search time (t_search_us):

    make calibrate

This runs every test, then the sign-off on every configuration in `signoff/`
(it is the command that `.ci/run` calls after installing the packages):

    make check

`make test` runs the unit tests of the measurement code alone. `make sweep`
measures all 128 codes at typical and writes `doc/records/sweep_tt.csv` and
`doc/plots/tuning_tt.png`.

## Sign-off

The project needs the sign-off command `signoff`, which runs the benches at
the corners and holds each figure to the specification's limits in
`signoff/meridian_cal.limits.toml` (an equal copy of the locked limits, which
`signoff/meridian_cal.toml` includes). Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints. That list also names every part of
the specification that is not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level meridian_cal |
| rtl/ | the SAR controller and the divide-by-32 counter in SystemVerilog |
| benches/ | ngspice decks of the benches |
| meridian_cal/ | the bench driver of the searches, the sweep and the measurements |
| tests/ | unit tests of the measurement code |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design notes, the review table, records and plots |

## Packages

`.ci/run` installs `make` and `patch` with apt-get, and numpy, scipy, pytest
and matplotlib with pip. ngspice 45, Verilator, the SKY130 PDK and `signoff`
are expected on the machine. Every package that the specification names is
served.
