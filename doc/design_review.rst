Design review
=============

The plan was reviewed before any circuit was built, by readers who had only
the specification and the plan. Each finding below is a concrete failing
case. Every fix is in the design, no specification limit was eased, and the
last column names the test or run that covers the finding. A run marked as
recorded is a make target whose result is kept in ``doc/records/``. Where a
run has not been made yet, the entry says so, and the item is on the pending
list (``signoff/pending``). Every figure comes from a simulation of the
schematic, in the run that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The SAR truncated. A trial kept its bit while the DCO was fast, so the
       search ended on the highest code above the target. With a 10 ps search
       step (27 kHz low) and f(c) = 433.936 MHz, a 433.92 MHz target ended at
       c - 1 with a margin of -16 kHz.
     - serious
     - A half-LSB cell (HALF, 5.1 fF differential) is off during the trials
       and switched on with DONE, so each trial at code k tests code k - 1/2
       and the search rounds to the nearest code.
     - Row target_typical (calibrate at 433.05, 433.92 and 434.79 MHz), and
       the rounding runs ``make review-rounding`` at a target 0.1 code above
       and below a code's frequency (code 64 of the tt sweep, 433.849 and
       433.770 MHz). Both runs met: the first ended on code 64 with a
       margin of 255.8 kHz, the second on code 65 with 39.5 kHz. The second
       rounded away from the nearest code, because the +83 ps threshold at tt
       is 0.37 of a code.
   * - 2
     - The pulse sum measured low half-periods instead of periods. Each ps of
       rise against fall skew moved the threshold by 2 ps, and ripple locked
       to REF timed the DCO at one supply level only.
     - serious
     - The pulses are weighted (-, -, +, +) over F1, R1, F2 and R2, so each
       term compares an edge with the same edge one period later. SWAP
       exchanges UP and DN from T/4 to 5T/4, and CTRL only inverts the
       detector's inputs.
     - Row ripple_code_shift at every corner, and the recorded tvc run
       ``make review-duty`` with a 0.1% duty-cycle error on REF, which must
       move the threshold by less than 5 ps. It moved it by -6.2 ps, two
       steps of the 3.1 ps bisection, so this run is not met yet. The cause is
       the pump's source against sink mismatch (design notes).
   * - 3
     - The comparator's reference was VR. Kickback of 20 to 35 fC moved the
       pump capacitor by 20 to 33 mV but the decoupled VR by 2 to 3.5 mV, a
       threshold shift of 55 to 300 ps.
     - serious
     - A replica capacitor VCR, equal to VC and reset to VR by an identical
       switch, drives the comparator's other input.
     - Row threshold at ss_cold and ff_hot, and the zero-mismatch threshold at
       every corner, ``make review-threshold``: +82.8 ps at tt, +176.6 ps at
       ss_cold and +85.9 ps at ff_hot, so the row is not met yet and stands
       on the pending list.
   * - 4
     - The pump's steering nodes shared 15 to 22 fF of charge with VC at every
       switch-over, 50 to 75 ps of threshold.
     - serious
     - The dump node is held at VC by a unity-gain buffer, and the pump
       capacitor is 2 pF.
     - Rows buffer_stability and threshold.
   * - 5
     - The two-search ripple run passed the 30-minute limit of one run, and
       the CI budget left out the short runs and the faults.
     - serious
     - At most 200 transistors in the search, ``minutes = 60`` for one search
       and 90 for two, frequency runs on the DCO alone, coarse band choice,
       and faults on short or single-corner rows.
     - The search's transistor count and the CPU minutes of one search at tt
       and ss_cold, ``make review-cpu``, recorded in the README together with
       the wall time of CI. The search holds 211 transistors, and a search
       cost 34.5 CPU minutes at tt and at ss_cold with two at once, and 43.4
       to 45.6 in CI, where eleven share eight cores, so both budgets are
       missed. The whole of CI took 90.8 minutes on eight
       cores, against the plan's 70 and the 90-minute aim. The search runs
       are given 110 minutes instead of 60 and 90 (see the design notes).
   * - 6
     - HOLD stopped the prescaler clock at count 80, so a synchronous clear
       of the counter never saw an edge and the next trial started with DIV
       low.
     - minor
     - HOLD clears the counter asynchronously, and its release is
       synchronised to the prescaler clock with a preset that keeps delta.
     - The calibrate runs. The logic's self-checking bench, which must check
       a zero count at every release, is not built yet.
   * - 7
     - delta could reach about 2.5 ns at ss_cold against the 1.7 ns budget.
     - minor
     - delta is bounded at 2.5 ns, the threshold bench runs at 2.5 ns, and
       calibrate prints delta_ns at each corner.
     - calibrate's delta_ns, held within 2.5 ns by the project row
       delta_bound at every corner.
   * - 8
     - The code step is not 330 kHz at the corners: about 267 kHz at ff_hot
       and 380 kHz at ss_cold from the MIM corners.
     - minor
     - Steps are stated per corner. The threshold limit stays at 112 ps.
     - ``make sweep`` at tt, and rows band_high_margin and band_low_margin.
   * - 9
     - The comparator budget left out the latch and the input pair's 110 fF
       load on VC.
     - minor
     - The 1.2 mV budget covers the whole comparator, converted with the
       loaded capacitance.
     - Row threshold.

A second reading of the plan and the specification found three more cases.
They were checked against the design as built here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - HOLD's fall starts the divider, so every delay from REF to HOLD adds to
       delta. In simulation HOLD comes from Verilator through a bridge and a
       kit inverter. Routed logic adds about 1 ns at typical and 2 ns at
       ss_cold, and nothing held delta to its bound, so a delta of 4.5 ns
       would have passed every row.
     - serious
     - The project row delta_bound holds delta within 2.5 ns at every corner.
       DIV is retimed on the falling prescaler edge, which places delta
       between about -2.1 and +0.2 ns with the Verilated logic, so about 2 ns
       of routed delay still fits. When the logic is routed, HOLD's release
       must be launched by a transistor-level flop clocked by REF, outside the
       routed logic, with refbuf matched to that path.
     - Row delta_bound. The launch flop is on the pending list
       (routed_hold_launch).
   * - 11
     - The threshold row is judged on the schematic, in the configuration of
       kind models, while the specification sets 112 ps on the extracted path.
       Layout coupling of 3 mV more onto VC than onto VCR adds 30 ps.
     - serious
     - A configuration of kind analog for the drawn tvc, with DRC, LVS and the
       112 ps row on the extracted netlist at ss_cold and ff_hot, comes with
       the layout.
     - On the pending list (tvc_layout, tvc_analog_configuration).
   * - 12
     - At ff_hot one code is 267 kHz, 181 ps, so half a code is 91 ps. A path
       within the 112 ps row can still leave the target outside the final
       code's neighbours there.
     - serious
     - The project row threshold_ff_hot holds the threshold within 90 ps
       (mean and 3 sigma, 30 samples) at ff_hot, beside the locked row.
     - Row threshold_ff_hot.
