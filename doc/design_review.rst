Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second time later, also by reading only. Each finding below names the failing
case, the fix taken and the test or run that covers it. Rows marked *later*
name a run that belongs to a later step and stands in ``signoff/pending`` until
then.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - critical
     - A standard-VT transmission gate at VCM = 0.9 V has no overdrive at
       ss, -40 C, 1.62 V and reads about 90 kOhm, which alone gives 1 LSB of
       DNL.
     - The VCM gate, the termination gates and the trim switches are
       low-VT, the nfet with its p-well at VREFL and the pfet with its n-well
       at VREFH. The VREFH pfet and VREFL nfet are sized down to match.
     - ``switch`` bench at every corner with VCM at 0.88, 0.90 and 0.92 V
       (row switch_resistance_match at ss_1v62_m40); ``sim`` at every corner
       (function_corners).
   * - R2
     - major
     - Bypass trim switches that change in number with the code make the
       step non-uniform and move with temperature and supply.
     - vl_trim4 is a steered string: each bit passes through its resistor or
       its bypass, each path with its own switch, so four switches conduct
       at every code. The trimmed leg is drawn short by its code-8 value.
     - ``switch`` bench, trim path at codes 0, 8 and 15 on each level;
       ``linearity`` at every corner; trim known-answer tests
       (``tests/test_trim.py``).
   * - R3
     - major
     - VCM 100 mV off the midpoint makes the ladders draw up to 0.8 uA DC
       from VCM, beyond what the follower sources.
     - VCM is held within 20 mV of the midpoint by a replica pfet diode on
       the divider tap, biased from the follower's own mirror.
     - ``startup`` judges VCM against the reference midpoint; ``current``
       prints the VCM offset and the current that VCM delivers at each of the
       256 codes (table in its run folder, worst printed: 14.3 mV and 92 nA
       at tt_1v80_27); ``vcm_loop`` prints the DC offset at the park state
       at every corner.
   * - R4
     - major
     - Flops that power up with up and down both set join VREFH to VREFL
       through two switches (about 0.2 mA).
     - vl_switch3 decodes up and down both set as VCM; RESET_N is held low
       while VDD ramps.
     - ``switch`` bench drives up and down both high (``both_set_ohm``,
       ``both_set_leak_na``); the ``startup`` bench's third run holds RESET_N
       high with leg 1's flops forced to (1, 1) and prints the peak reference
       current (at most 3.2 uA at the three corners, against about 0.2 mA for
       the failing case).
   * - R5
     - major
     - Start-up judged against VCM's own final value passes a buffer that
       never starts.
     - Start-up is judged against (VREFH + VREFL) / 2 in both ramp orders,
       and no figure is printed when VCM never comes within 20 mV.
     - ``startup`` bench; ``tests/test_benches.py`` (a VCM stuck at 0 V and
       one 30 mV off give no figure). The planted fault on the buffer's bias
       is *later*.
   * - R6
     - major
     - Settling judged against the output at the end of a 6 us hold passes
       a 0.85 us time constant.
     - The final value is the output 30 us after the edge; the measurement
       refuses a shorter hold.
     - ``tests/test_waveform.py``: a 0.85 us exponential reports 5.30 us and
       a 6 us hold is refused.
   * - R7
     - major
     - vcm_loop with the buffer alone misses the 1 to 5 pF that the ladders
       add on VCM.
     - vcm_loop runs with vl_ladder_core attached at park and codes 0, 64,
       127 and 128, plus 1 pF and the wiring estimate.
     - ``vcm_loop`` at every corner (row vcm_phase_margin).
   * - R8
     - major
     - Slow transistors with low resistance make 0.1% of 2R only 407 Ohm.
     - The level budget is 400 Ohm, and the crossings add slow and cold
       with low resistance.
     - ``switch`` bench at the crossings, recorded in the design notes
       (*later*, with the corners step).
   * - R9
     - minor
     - At W = 0.35 um the unit mismatch is 0.22%.
     - W = 0.69 um, L = 530 um.
     - ``linearity`` (row dnl_untrimmed_stretch); ``sim`` settling.
   * - R10
     - minor
     - A single binary ladder makes the current ratio 56%.
     - The ladder bench builds a complementary binary pair from the same
       units and switches.
     - ``ladder`` (row ladder_current_ratio).
   * - R11
     - minor
     - The CPU budget left out the model's samples and the long transient.
     - Circuit faults aim at the switch and vcm_loop benches; the whole CI
       run is timed.
     - The timed CI run in the README: 1,868 s on 8 cores, most of it the 120
       linearity samples (about 70 s each on one core, over the 20 s budget,
       listed as open).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - major
     - Swapped outputs (or swapped up and down wires) give code 0 at
       +1.195 V. Errors judged against the endpoint line stay near zero, so
       an inverted or half-scale macro passes.
     - ``sim`` and ``linearity`` compare every settled point with the
       transfer equation, sign and gain included, and give no figure past
       4 LSB. The sim pattern holds every one-bit code.
     - ``tests/test_benches.py`` (inverted and half-scale records give no
       pattern error); the ``ladder`` and ``linearity`` benches refuse such
       curves too.
   * - S2
     - major
     - A reversed or dead trim still passes dnl_trimmed, because the mismatch
       before trim is small.
     - Two test dice with both segment 1 legs 1% long and 1% short, trimmed
       through the TRIM pins by the production procedure.
     - ``trim_dice`` bench at every corner, with rows of the project's own configuration:
       DNL before trim at least 0.3 LSB (the planted error shows) and after
       trim at most 0.5 LSB. At tt_1v80_27 it reads 0.62 LSB before and
       0.084 LSB after trim on both dice (schematic).
   * - S3
     - major
     - The DNL, INL, settling and noise rows are bound on the extracted
       ladder, but a configuration of kind models simulates schematics.
     - A configuration of kind analog for vl_ladder_core, once it is drawn,
       holds these rows on its extracted netlist.
     - *later*: the rows stand in ``signoff/pending`` as not yet extracted.
