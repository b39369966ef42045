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
named beside it. `sim` stands for `signoff sim signoff/meridian_cal.toml`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Target margin, 433.92 MHz, tt | 326.5 kHz (code 64) | at least 0 | `sim calibrate --corner tt --at target_mhz=433.92` |
| Search time from reset release, tt | 6.627 us | at most 8.5 us | same run |
| Calibration-mode supply current, tt | 1.543 mA | below 3.4 mA | same run |
| Supply pushing at the final code, tt | 0.561 MHz/V | below 5 MHz/V (stretch) | same run |
| delta, last trial, tt | -0.405 ns | within 2.5 ns | same run |
| f(code 8) of the selected band, tt, ss_cold, ff_hot | 453.48, 460.82, 450.43 MHz | at least 434.79 MHz | `sim band --corner C` |
| f(code 119) of the selected band, tt, ss_cold, ff_hot | 416.87, 417.87, 418.54 MHz | at most 433.05 MHz | `sim band --corner C` |
| DCO start-up to 90%, codes 0 and 127, ss_cold | 60.5 and 70.2 ns | at most 200 ns | `sim startup --corner ss_cold` |
| Dump buffer phase margin, tt, ss_cold, ff_hot | 131.1, 141.2, 122.2 deg | at least 60 deg | `sim stability --corner C` |
| Threshold at zero mismatch, tt, ss_cold, ff_hot | +35.9, +201.6, +107.8 ps | within 112 ps (mean and 3 sigma) | `make review-threshold` |
| Code step at tt, mean, smallest, largest | 330.2, 178.0, 584.0 kHz | | `make sweep` (tuning curve in `doc/plots/tuning_tt.png`) |
| Transistors in the search | 211 | budget 200 | `python3 -m meridian_cal.netlist` |
| CPU minutes of one search, tt | 40.9 | budget 30 | the calibrate run above |
| Target margin, 433.05 and 434.79 MHz, tt | 175.7 and 186.7 kHz (codes 67 and 62) | at least 0 | `sim calibrate --corner tt --at target_mhz=F` |
| Target margin, 433.92 MHz, ss_cold and ff_hot | -669.9 kHz (code 71, missed) and 202.0 kHz (code 63) | at least 0 | `sim calibrate --corner C --at target_mhz=433.92` |
| Search time, ss_cold and ff_hot | 6.627 and 6.627 us | at most 8.5 us | same runs |
| delta, ss_cold and ff_hot | +0.093 and -0.977 ns | within 2.5 ns | same runs |
| Supply pushing, ss_cold and ff_hot | 1.487 and 0.473 MHz/V | below 5 MHz/V (stretch) | same runs |
| Code shift under 50 mV ripple, tt, ss_cold, ff_hot | 0, 0, 0 codes | at most 1 | `sim ripple --corner C` |
| CPU minutes of one search, ss_cold | 53.1 | budget 30 | the calibrate run at ss_cold, ten searches sharing eight cores |

The calibration misses at ss_cold, where the search ends two codes high in
frequency, and stands on the pending list with that figure. A whole CI run has
not been timed yet: the only whole run made so far was stopped after its
searches hit a time limit of the bench driver, which has since been removed
(see the design notes). Its estimated length is about 105 minutes on 8 cores,
over the 90-minute aim, because a search takes about 53 CPU minutes when ten
run together.

The threshold is the open figure of this release: the pump's source and sink
steps differ by a few percent at the corners, so the threshold misses the
112 ps row at ss_cold and ff_hot even before mismatch, and the calibration at
ss_cold misses with it. It stands in
`signoff/pending` with its figures. The search is over its budgets of 200
transistors and 30 CPU minutes, because ngspice pays about 17 us for every
transistor at every time point whether it switches or not.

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
