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
       one 30 mV off give no figure). The planted fault on the buffer
       (``tests/faults/vcm_buffer_replica_ratio.patch``, the replica's sink
       drawn ten times too wide) moves VCM past 100 mV and is caught by
       model_vcm_level; no planted fault aims at the start-up row itself.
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
     - ``switch`` bench at the crossings, tabled in the design notes
       ("Crossings of the operating range"; 0.091 % of 2R at
       ss_1v62_m40_rlow).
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
     - The timed CI run in the README. The first cut's run took 1,868 s on 8
       cores, most of it the 120 linearity samples at about 70 s each; the
       network route of C5 brought a sample to 5 to 10 s. With the model's
       40 samples (about 19 CPU-s each) and the recoder's flow the whole run
       took 1,597 s and 138 CPU-minutes; the VCM buffer's planted fault aims
       at model_vcm_level, which runs without samples.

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
     - ``signoff/vl_ladder_core.toml`` (kind analog, DRC, LVS and
       core_settling on the extracted core); every bench of the macro's
       configuration takes the extracted core through its ``extracted``
       key.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was reviewed on its netlists and by simulation (C1 to C11), and
the plan revised for those findings was read once more against the
specification, the first cut's netlists and the kit's files (P1 to P4). Each
row names the test or run of this project that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - critical
     - Low-VT pfets on VREFH leak 156 to 777 nA a switch at fast, 85 C,
       1.62 V, and VCM sits 183 mV high with its loop open.
     - Standard-VT VREFH pfet, long low-VT VCM pfet, 5 nA budget per cell.
     - ``switch`` at every corner at 1.62 V (rows switch_reference_leakage,
       at most 5 nA, and switch_resistance_match_low_supply); ``vcm_loop``
       at 1.62 V (row vcm_phase_margin_low_supply); ``sim`` at 1.62 V (row
       function_low_supply). At ff_1v98_85 with VDD at 1.62 V the switch
       leaks 2.56 nA (schematic) and ``sim`` reads 0.167 LSB (schematic core).
   * - C2
     - major
     - The trim's off pfets leak at the VREFH level, so the code-8 trim reads
       6,337 Ohm at VREFH against 7,158 at VREFL.
     - Low-VT trim pfets in the VREFH n-well, each bit's pair as long as the
       resistance it shunts needs (L = 0.35 um on bit 0 to 0.75 um on bit 3).
     - ``switch`` steps the trim through all 16 codes at each of the three
       levels (rows switch_resistance_match and its low-supply row); at
       ff_1v98_85 with VDD at 1.62 V the steps read 859.6 to 903.8 Ohm and
       the level spread 0.054 % of 2R (schematic). The attempts are in the
       design notes, "Trim gates at the VCM level".
   * - C3
     - major
     - With the references up and VDD at 0 V, VREFH delivers 0.5 to 0.67 mA
       into the dead VDD rail.
     - The gates of the pfets on VREFH are driven from the higher of VDD and
       VREFH, selected by a VDD-present signal.
     - ``switch`` with VDD at 0 V (row switch_dead_supply_current, at most
       5 uA: 2.6e-4 uA, schematic); ``startup`` in the references-first
       order with VDD held at 0 V (row vrefh_current_dead_supply, at most
       5 uA).
   * - C4
     - major
     - The VCM shunt falls to 11 nA on some seeds at ss_1v62_m40.
     - The shunt has a standing current from its own mirror leg.
     - ``vcm_shunt`` over 40 seeds at ss_1v62_m40 (row vcm_shunt_ratio, at
       least 3); ``vcm_loop`` adds codes 42, 85 and 170 and prints
       shunt_min_na and dc_loop_gain_db.
   * - C5
     - major
     - One linearity sample costs 70 to 123 s of CPU against 20 s.
     - Each die is solved on its resistor network, taken from operating
       points of its transistors, with the model's agreement to full sweeps
       judged by rows at every corner.
     - ``linearity_check`` at every corner (rows linearity_model_curve and
       linearity_model_inl, at most 0.005 LSB; linearity_model_curve_mismatch
       on two seeds at tt_1v80_27); the CPU benchmark in the design notes,
       "Linearity sweep time"; the timed CI run in the README.
   * - C6
     - major
     - The leaf schematics were written by a script as a grid of devices
       joined by labels.
     - The three .sch files are drawn by hand with wires; the writer is gone.
     - ``make schematics`` renders the three leaves with xschem
       (``build/schematics/``); ``make datasheet`` puts the pictures in
       the datasheet.
   * - C7
     - minor
     - The production trim exits 0 for a die past its range, accepts 1e9 V
       and an extra code 300.
     - Exit 3 with a message for a die past the range, exit 2 for a voltage
       outside +-1.2 V or an unknown code.
     - ``tests/test_trim.py``: an out-of-range die
       (``tests/cases/trim_out_of_range.csv``), an implausible voltage, an
       unknown code and a missing code, each of which failed on the first
       cut's trim; one hand-typed measurement of an ideal die
       (``tests/cases/trim_ideal_typed.csv``, all codes 8); one measurement
       of a test die from transistor operating points, written by the
       ``trim_dice`` bench (``tests/fixtures/trim_dice_long_tt_1v80_27.csv``),
       whose codes the procedure must reproduce.
   * - C8
     - minor
     - The current bench's per-code VCM figures were recovery transients.
     - VCM offset and current per code from DC operating points
       (``vcm_codes`` bench); gear integration and 8 or 16 us holds at the
       major transitions; a code's figures only when the two halves of its
       window agree.
     - ``current`` (``tests/test_benches.py``: a code whose window halves
       disagree gives no figure, the peak code in either order);
       ``vcm_codes`` (VCM offset and current at all 256 codes from operating
       points: at most 1.60 mV and 12.4 nA at tt_1v80_27, extracted core,
       ``signoff sim signoff/vigilladder.toml vcm_codes --corner tt_1v80_27``;
       no row uses this bench, so CI does not run it).
   * - C9
     - minor
     - Start-up counted from VDD and passed while the shunt was still off.
     - Start-up timed from the later of supply and references, with the
       shunt's bias node judged too.
     - ``startup`` (``tests/test_benches.py``: the figure counts from the
       later ramp, waits for the shunt's bias, and a bias that settles too
       late gives no figure).
   * - C10
     - minor
     - The recoder's kit cells ran without junction capacitance or leakage.
     - The kit cells are simulated from their own layouts in the kit,
       capacitance extracted by signoff.
     - Every whole-macro bench (``sim``, ``current``, ``startup``) simulates
       the recoder's kit cells from the netlists that signoff extracts from
       the kit's own layouts.
   * - C11
     - minor
     - The measurements that pick the worse of two values were tested in one
       order only.
     - Mirrored cases.
     - ``tests/test_benches.py``: settling with the slow step rising and
       with it falling (``test_sim_reports_the_slower_direction_in_either_order``);
       start-up with the slow case supply-first and with it references-first
       (``test_startup_takes_the_slower_order_with_supply_first_slow`` and
       ``..._references_first_slow``).
   * - P1
     - critical
     - Pull-ups of the VREFH pfets' gates in the VDD n-well clamp those gates
       near 0.6 V with VDD dead.
     - Every pfet with a diffusion on those gates sits in a well of the
       selected supply.
     - ``switch`` with VDD at 0 V; ``startup``'s references-first run, with
       rows on the reference current and on the worst forward bias of any
       VCM-side junction of the macro (``dead_supply_forward_bias``); the
       LVS of the drawn switch row in ``signoff run
       signoff/vl_ladder_core.toml``.
   * - P2
     - major
     - The VREFL nfet (bulk VSS) drawn in the VREFL p-well would fail LVS.
     - Wells assigned by each device's bulk pin.
     - LVS of the drawn core in ``signoff run signoff/vl_ladder_core.toml``
       (876 devices matched); the planted layout fault
       ``tests/faults/layout_no_deep_nwell.patch`` leaves out the deep n-well,
       and LVS catches it.
   * - P3
     - major
     - The device budget cannot buy the CPU budget.
     - Fewer DC solutions: the network route of C5.
     - As C5.
   * - P4
     - major
     - linearity, noise, ladder and vcm_loop included the core's schematic
       directly, so they could never run on the extracted core.
     - vl_ladder_core is a listed cell with its layout key, and no deck
       includes its schematic.
     - Each run's ``cells.spice`` in ``build/signoff/`` holds
       "vl_ladder_core, extracted by Magic"; no deck includes the core's
       schematic.
