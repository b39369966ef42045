Design notes
============

Each entry is a design failure met while building meridian-cal, with its cause
and its fix. Every figure comes from a simulation of the schematic, in the run
that the entry names. No layout is extracted yet and there is no model yet.

Logic saw no reset at time zero
-------------------------------

The SAR's registers came up unreset in the first d_cosim runs, so HOLD started
low. Cause: the asynchronous resets are written as ``negedge rst_n``, and a
reset input that is already low at time zero gives Verilator no edge. Fix: the
search bench holds RST_N low across one falling and one rising edge of REF, so
every register is reset through its clock, as it would be in silicon.

Double inversion at the logic's outputs
---------------------------------------

The first top level marked the logic's outputs inverted both at the d_cosim
instance and at the DAC bridges, so every control reached the analog blocks
with the wrong sense after the kit inverters. Fix: the inversion is made once,
at the d_cosim instance, and a kit inverter restores it.

Library overwritten under a running search
------------------------------------------

A search crashed with a segmentation fault after 15 minutes. Cause: the
Verilated library was rebuilt in place while ngspice had it loaded, and
overwriting a mapped shared object corrupts the running process. Fix: the
Makefile copies the new library beside the old one and moves it into place, so
a running simulation keeps its own copy.

DCO did not start at ss_cold
----------------------------

The first complementary core used standard-Vt pairs (pfet_01v8 W=60 L=0.15,
nfet_01v8 W=24 L=0.15) over an enable switch and the 1 mA tail. At ss, -20 C
the PMOS and NMOS thresholds add to about 1.65 V, above the 1.62 V supply, so
the stack carried only 0.16 to 0.19 mA and a differential kick decayed with a
14 ns time constant. Wider or longer devices did not help. At tt the tail sat
in triode at about 0.54 mA, and code 127 took 262 ns to reach 90% of its
amplitude. Fix: the cross-coupled pairs are low-Vt kit devices
(pfet_01v8_lvt W=200 L=0.35, nfet_01v8_lvt W=48 L=0.15), which give a
small-signal loop gain of about 3.3 at ss_cold before start-up, and the enable
acts on the tail gate instead of in series with the tail, so the tail keeps
the whole headroom. The fixed MIM was trimmed for the pairs' larger
capacitance. Start-up at ss_cold is now 60 and 70 ns at codes 0 and 127
(startup at ss_cold). The tail still runs partly in triode at ss_cold, at
about 0.7 to 0.8 mA.

Tail gate settled slowly
------------------------

With the tail-gate pass device's n-well on VDD, body effect left it so little
drive at ss_cold that the tail gate took about 100 ns to reach VBN, and the
enable kick died away before the pair had gain. Fix: the pass device is W=4
with its own n-well on VBN, and the gate settles in about 20 ns.

Band choice window too short at ss_cold
---------------------------------------

The band-choice runs of the band and startup benches counted 30 periods from
120 ns, which band 3 (about 373 MHz at ss_cold) could not fit in its run, so
the measurement found nothing. Fix: they count 20 periods from 100 ns.

Pump source and sink did not match
----------------------------------

The first zero-mismatch threshold at tt was -98 ps with DIV 2.5 ns late. The
source steps were 4.5% larger than the sink steps in the transient, because
the PMOS unit's drain does not sit at VC and the standard-Vt PMOS cascode has
little output resistance at 1.62 V. With DIV 2.5 ns early, the sign that the
search uses (see the entry on delta), the same run gives +36 ps.

Pump headroom with standard-Vt PMOS
-----------------------------------

pfet_01v8 needs 1.1 to 1.2 V of source-gate voltage at ss_cold for L of
0.25 um and more, so a conventional cascoded source does not fit in 1.62 V.
Fix: the PMOS unit is W=80 L=0.18 and its cascode sits in its own well with
the body tied to its source. The cascode gates come from resistor drops in the
reference branches, so no extra branch current is needed.

Dump buffer range and gain
--------------------------

No single-pair OTA covered VR +/- 0.3 V at ss_cold. Fix: an NMOS-input
five-transistor buffer, with VR at 0.6 VDD, so the buffer covers the downward
swing of VC. The first buffer had 17 dB of loop gain and DUMP trailed VC by
10 to 15 mV. Fix: input pair W=20 L=1 and load W=20 L=0.5 give 33 dB, and a
1 pF MIM capacitor holds DUMP while the buffer slews during a pulse.

Steering switch cut off at ss_cold
----------------------------------

A lone PMOS steering switch stopped conducting near 0.6 V at ss_cold. Fix:
transmission gates for steering and for the reset switches.

Delta and the sign of the first swing
-------------------------------------

The prescaler's first rising edge comes one DCO period plus 238 ps after the
first DCO edge that follows HOLD's fall, so with DIV retimed on a rising
prescaler edge delta would lie between 2.5 and 4.8 ns, beyond the 2.5 ns bound.
Fix: DIV is retimed on the falling prescaler edge, half a prescaler period
earlier, which puts delta between about -2.1 and +0.2 ns. DIV then mostly
leads REF, which would swing VC up first, away from the buffer's input range.
So SWAP is high in the second reference period rather than the first. The
weights stay (-, -, +, +) in the sense of the measurement, a comparator output
high now means a fast DCO, and the logic reads it so.

Shorter detector reset raised the threshold
-------------------------------------------

To save four transistors, the detector's reset delay chain was cut from a nor,
three inverters and a nand to a nor, one inverter and a nand. The
zero-mismatch threshold at tt moved from +36 ps to +89 ps, so the overlap of
UP and DN after a pair of edges matters to the pump's matching. Fix: the chain
was restored.

Search over its CPU budget
--------------------------

One search at tt took 40.9 CPU minutes against a budget of 30 (calibrate at
tt, 433.92 MHz). The search holds 211 transistors against a budget of 200.
Two transistors were saved by driving EN through two kit inverters and four by
shortening refbuf to two stages. A first comparison of solver options showed
no gain, but it was repeated on one ngspice thread over the first 0.4 us of
the search at tt (the deck of the calibrate run, cut to 0.4 us, on the
schematic): 101 CPU seconds with ``bypass`` alone, 88 with KLU added,
and 79 with KLU, ``vntol=1e-5`` and ``abstol=1e-10``. The search now uses the
last, and its codes and margins at tt, ss_cold and ff_hot are unchanged.
Those profile runs did not load signoff's start-up file, so only their ratios
are used. With two searches at once a search costs 34.5 CPU minutes at tt and
at ss_cold (make review-cpu). Note that ngspice starts two
OpenMP threads unless told otherwise, so a hand run outside signoff should
set ``num_threads=1`` in its ``.spiceinit``. With five searches and a few
threshold runs sharing eight cores a search cost 38 to 40 CPU minutes, and
with eleven searches in CI 43 to 46, so the budget is missed.

Duty-cycle error still moves the threshold
------------------------------------------

A 0.1% duty-cycle error on REF moved the zero-mismatch threshold at tt by
12.5 ps, against the 5 ps that the review asks for (make review-duty). The
weights cancel the edge shift itself, but the falling-edge pulses grow by
295 ps, and the pump's source and sink steps differ, so the error follows
the pulse width. It closes with the pump's matching.

Prescaler release racing the DCO clock
--------------------------------------

When HOLD falls within about 50 ps after a rising DCO edge, the precharged
node of the prescaler's first stage is only partly discharged, and the first
prescaler edge can come up to 9 ps early. Fix: reset acts on that node alone,
and only in a state the divider passes through anyway, so only the first edge
moves and no DIV edge does. The DCO's start phase already moves delta by up to
one DCO period, and the weights cancel a fixed delta.

Pump current below 100 uA
-------------------------

The W=4 L=1 bias unit needs about 0.5 V of drain voltage at 100 uA, so the
cascoded copies in the pump run at about 0.3 V and deliver about 89 uA, and
VC moves about 18.5 mV for a code at tt instead of 22.4 mV. The pump's sink
and the bias branch's NMOS copy run at equal drain voltage, so they still
match each other. The comparator's decision is made on that smaller swing.

Searches cut off by the bench's own time limit
----------------------------------------------

The first whole sign-off run lost every calibrate and ripple row: the bench
driver stopped each search after 45 minutes of wall time, and with eight
searches sharing eight cores a search needs about 47 CPU minutes. Fix: the
driver sets no time limit of its own, so the run's limit is signoff's
``minutes``. Each search run is given 110 minutes, over the plan's 60 and 90,
because eleven searches share eight cores in CI and a calibrate run at ss_cold
needed up to 87 minutes of wall time before the searches were made cheaper.
The ripple bench runs its clean and rippled searches side by side in two
ngspice processes, so that it takes one search's time.

CI stopped at its two-hour limit
--------------------------------

The first CI run of the whole sign-off was stopped after two hours, while
the sign-off was still running. Cause: signoff starts the eleven searches
first, on eight cores, and under that load a search cost 41 to 53 CPU
minutes. Each search bench also ran four DCO runs to choose the band, and the
sixty threshold samples that follow each ran eight transients at a fixed
50 ps step. Fix: the solver options of the previous entry; the band choice
starts at band 1 and walks towards the target until a band is no nearer,
which the falling frequency order of the bands allows, so it takes two runs
instead of four; the DCO runs use KLU, which gives the same frequency to 1 Hz;
and the threshold transients take error-controlled steps (next entry), a
third of their former CPU time.

Threshold read 50 ps low at the default tolerance
-------------------------------------------------

The zero-mismatch threshold at tt moved with the solver, in copies of the
threshold bench with only their options changed, each run once with signoff
sim on the schematic and not kept: +35.9 ps with a 50 ps
step at the default ``reltol`` of 1e-3, -1.6 ps with KLU added, and +107.8 ps
with a 10 ps step. Cause: the charge that the pump leaves on VC and VCR after
the switch edges settles only at a tighter tolerance. With ``reltol=1e-5`` the
threshold at tt is +85.9 ps at steps of 50 ps (Sparse 1.3 or KLU), 20 ps and
10 ps, and with ``reltol=1e-4`` at 50 ps it is +85.9 ps (+79.7 ps with KLU).
Fix: the threshold bench runs at ``reltol=1e-4`` and lets
the error control choose steps up to 200 ps, which reads +82.8 ps at tt,
+176.6 ps at ss_cold and +85.9 ps at ff_hot (make review-threshold), within
one 3.1 ps bisection step of 50 ps runs at the same tolerance. The search
keeps its 10 ps step and ``reltol=1e-3`` for its CPU time. At those settings
the threshold bench reads +107.8 ps, 22 ps above the settled figure, so the
search's trials are expected to carry a similar error, 0.1 of a code at tt.
The threshold figures of the earlier entries were read at the default
tolerance, and they differ from the settled ones by 20 to 50 ps.

Calibration three codes off at ss_cold
--------------------------------------

At ss_cold the search ends on code 71, whose neighbours are 435.43 and
434.59 MHz, so the 433.92 MHz target lies outside them by 670 kHz (make
review-cpu, calibrate at ss_cold). The zero-mismatch threshold there is
+176.6 ps, 0.7 of the 258 ps code at ss_cold, and with the half code of
rounding that explains about one code of the nearly three. delta in the last
trial is -0.83 ns. Fix: none yet, and the rest of the error has not been
traced. The row stands on the pending list.

Threshold spread under mismatch
-------------------------------

Over 30 mismatch samples the threshold is +173.0 ps with a sigma of 106.1 ps
at ss_cold, and +76.9 ps with 72.9 ps at ff_hot (CI sign-off run), so mean
plus 3 sigma is far beyond 112 ps at both corners. The spread has not been
split between the pump's mirrors and the comparator pair yet. Fix: none yet.
Both rows stand on the pending list.
