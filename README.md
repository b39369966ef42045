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

RESULTS_TABLE

## Running it

On a fresh machine with the SKY130 PDK under `PDK_ROOT`, ngspice 45, Verilator
and `signoff` on the path, this runs one calibration at typical (tt, 1.8 V,
27 C) and prints the final code, its neighbours' frequencies and the search
time:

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
