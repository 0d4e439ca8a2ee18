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

Review of the drawn core, the model and the trim, and of the plan for the guard and power-down
----------------------------------------------------------------------------------------------

The landed macro (drawn core, network model, recoder flow, production trim,
datasheet) was read in three reviews side by side, with DC sweeps of one
switch over VDD, a measurement of the GDS and 27 tester files run through the
production trim (D1 to D8 and the lesser points L1 to L9). The plan revised for
those findings (supply guard, power-down, the whole macro drawn) was then read
once more with small ngspice runs (Q1 to Q5). Each row names the test or run
of this project that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D5
     - major
     - The production trim gives exit 0 for a die it cannot trim (segment 3
       long, +0.868 LSB at 95/96; code 32 read 1 LSB below code 31) and
       exit 3, reject, for one misread code (code 160 reading code 96's
       level).
     - Every reading within 2 LSB of the line through codes 0 and 255 and
       every measured step rising, or exit 2 with the code named; exit 3
       whenever a predicted residual after trim exceeds 0.5 LSB, with the
       transition named.
     - ``tests/test_trim.py`` on ``tests/cases/trim_segment3_vrefl.csv``
       (exit 3), ``trim_misread_32.csv`` and ``trim_misread_160.csv``
       (exit 2), each of which failed on the trim before the fix (24 of the
       new tests failed there); ``test_good_dice_lie_inside_the_reading_bound``
       for the 2 LSB bound.
   * - D6
     - major
     - The rows that hold the network model to full transistor sweeps ran
       every trim at 8, and mismatch only at tt_1v80_27.
     - linearity_check adds the two trim test dice after trim (segment 1 at
       codes 3 and 13) and two mismatch seeds at ss_1v62_m40 and
       ff_1v98_85.
     - ``linearity_check_dice`` (rows linearity_model_curve_trimmed and
       linearity_model_inl_trimmed, at most 0.005 LSB) and
       ``linearity_check`` with seeds 1 and 2 at the outer corners (row
       linearity_model_curve_mismatch_corners); signoff refuses a sampled
       row with one sample, so two seeds run at each.
   * - D7
     - major
     - model_inl_agreement cannot see a wrong resistor mismatch, because the
       model and the transistors take each segment from the same die.
     - The model bench prints each seed's segment sigma against the model's
       and the model's band for the worst DNL and INL of 40 dice.
     - ``model`` over 40 seeds at tt_1v80_27 (rows model_segment_sigma,
       0.8 to 1.25; model_worst_dnl_band_top and _bottom,
       model_worst_inl_band_top and _bottom); ``tests/test_model.py``
       (``test_draw_gives_each_leg_and_unit_the_kits_sigma``,
       ``test_band_of_worst_of_forty_holds_full_solves_of_the_model``).
   * - D8
     - major
     - ``make trim`` exits 2 for every failure, so a die past the trim range
       (the procedure's 3, reject) reads as a misread (2, measure again).
     - ``make trim`` ends make with the procedure's own status through a
       GNU make plugin of the project (``scripts/make_status.c``), and the
       last line names the verdict.
     - ``tests/test_make_trim.py`` runs ``make trim`` on every case in
       ``tests/cases`` and on the trim fixture and checks the status and
       the last line.
   * - D3
     - major
     - The VCM loop's worst margin (47.4 degrees at ss_1v62_m40) sits at the
       lightest load, code 0, because the loop gain keeps a shelf of 6 to
       7 dB above the RZ-CX zero; code 255 was never run.
     - RZ 1.0 MOhm and CX 10 pF (MIM) for the same zero near 16 kHz, which
       brings the shelf to 1.3 to 1.8 dB; the park load now sets the worst
       margin at every corner.
     - ``vcm_loop`` with codes 0 and 255 among its loads (row
       vcm_phase_margin_all_loads, at least 60 degrees at every corner with
       VDD at 1.62 V); ``startup`` and ``vcm_shunt`` rerun after the change.
   * - Q3
     - major
     - Power-down that keeps the start-up clamp connected lets VREFH feed the
       clamp and the shunt (1.2 to 3.7 uA); opening the divider's top without
       holding X lets the shunt drag VCM below VREFL.
     - PD opens the VREFH ends of the divider and the bias chain, gates the
       clamp, the source legs and the shunt's degeneration, and holds X and NB
       at VSS, PB at VDD and the replica's gate at VREFL; PDB is held low while
       VDD is off. The recoder parks every leg and keeps its register.
     - ``power_down`` at every corner (rows power_down_current_typical, at
       most 50 nA at tt_1v80_27; power_down_current, at most 500 nA; and
       power_down_wake, at most 60 us); ``make recoder-tb`` and the ``recoder``
       bench with PD asserted and released with and without UPDATE strobes
       and with RESET_N; the ``startup`` dead-supply rows after the change.
   * - D1
     - critical
     - Each switch's own supply selector conducts from both sides while VDD
       ramps: 127 uA from VREFH at ff_1v98_85 in CI's own start-up record,
       12.4 uA a parked switch statically at VDD = 0.60 V.
     - One vl_supply_guard in the core compares VDD with VREFH through a
       pfet diode on VREFH, with neither latch nor hysteresis, and selects
       the rail vhigh through MSD (gate vdd_low, on VREFH) and MSR (gate
       vdd_ok, on VDD), so each selector pfet turns on only once the other's
       decision is made. The switches lost their own selectors.
     - ``supply_sweep`` on the whole macro with the extracted core at every
       corner (rows supply_ramp_parked_rising and _falling,
       supply_ramp_held_rising and _falling, at most 5 uA above the state's
       own current, as 10 us means over 2 mV/us ramps). Parked, the
       extracted core reads 1.64 uA rising and 0.49 uA falling at
       tt_1v80_27, against 41.6 and 90.6 uA with the switches' own
       selectors (design notes, "Supply ramps on the whole macro"). With a
       code held, 0.10 and 0.40 uA at tt_1v80_27 and at most 2.51 and
       2.68 uA at ff_1v98_85, once the decks' tolerances kept the
       register's latches (design notes, "Register states lost in the
       transient benches"); the guard's falling trip in the core lies at
       1.363 V at ss_1v62_m40 and stands open in ``signoff/pending``. The
       planted fault guard_selector_from_vdd (MSR gated by VDD, in the
       schematic and the layout) leaves the held ramps inside their rows
       (3.27 uA falling at tt_1v80_27) but lets vhigh sag 359 mV under
       VREFH at VDD = 0.92 V, against 14.2 mV without it; its [[fault]]
       entry names supply_ramp_vhigh_deficit_typical, the typical corner's
       copy of supply_ramp_vhigh_deficit (at most 100 mV, VREFH alone
       feeding vhigh below the trip, as Q1 asks).
   * - D2
     - major
     - In a brown-out with a code held, a leg at VREFH turns its low-VT VCM
       pfet on (178 uA a leg at VDD = 0.74 V, ff_1v98_85).
     - While the guard's vdd_ok is low every level device of every switch is
       held off: gm and gl by the nfets MM5 and ML7 gated by vss_gated, the
       drivers fed from vdd_gated, and gh lifted to vhigh through the
       pull-down's supply vss_gated (32 MOS a switch).
     - ``supply_sweep`` with codes 0 and 255 held through a dip of VDD to
       0.8 V (rows supply_ramp_held_rising and _falling, and the same at
       ff, 85 C, 1.62 V); ``switch`` (rows switch_dead_supply_current and
       switch_reference_leakage). The held code comes back after the dip at
       three corners; at ff_1v98_85 with VDD at 1.98 V the code-0 run loses
       it at the guard's rising trip (brownout_code in
       ``signoff/pending``).
   * - D4
     - major
     - The core measures 0.197 mm2 against 0.08 mm2 and no check judges it.
     - A goal on vl_ladder_core.area_um2 with max 80000 in the core's
       configuration.
     - ``signoff run signoff/vl_ladder_core.toml`` (goals). The redraw
       around the guard, with longer trim steps in two columns, measures
       0.236 mm2; the switches' logic in rows of standard-cell height is
       not drawn, and the goal stands open in ``signoff/pending`` with the
       six recorded attempts (design notes, "Drawn ladder core").
   * - Q1
     - critical
     - A guard powered from VREFH alone leaves both selector pfets on in a
       supply-first power-up, and VDD drives the VREFH pin (32 to 93 uA).
     - The VREFH-side pfet is off unless VREFH is up and VDD is actively
       found low; the VDD-side pfet is on unless that same decision is made.
     - ``supply_sweep`` in the supply-first order (rows
       supply_first_into_vrefh and supply_first_into_vrefl, at most 5 uA):
       1.3 nA into VREFH on the extracted core at tt_1v80_27; ``startup``
       in both orders (row vrefh_current_dead_supply); below the trip,
       VREFH alone feeds vhigh (row supply_ramp_vhigh_deficit, at most
       100 mV under VREFH as a 10 us mean, 26.1 mV at ff_1v98_85 on the
       extracted core).
   * - Q2
     - major
     - A trip point of one MOS threshold spreads 300 to 400 mV over the
       corners, wider than the 260 mV window between 1.36 and 1.62 V.
     - VDD is compared with VREFH through a pfet diode on VREFH against a
       pfet on VDD, without hysteresis: rising at most 1.60 V, falling at
       least 1.40 V.
     - ``guard_trip`` on the guard alone over five mismatch seeds at the
       three corners (rows guard_trip_rising, guard_trip_falling and
       guard_current, at most 30 nA); ``supply_sweep`` in the core at every
       corner and over three seeds at tt_1v80_27 (rows supply_ramp_trip_*).
       The guard draws more than 30 nA just below its trip (pending row
       guard_current_near_trip).
   * - Q4
     - major
     - A 16-tap trim selector's off gates bridge up to 15 steps and bend the
       steps at the VREFH level at ff, 85 C, 1.62 V.
     - The steered string stays.
     - ``switch`` at every corner with VDD at 1.62 V, every trim code at
       the three levels (row switch_resistance_match_low_supply).
   * - Q5
     - major
     - The size goals lie below the reviews' own estimates (0.125 mm2 for
       the core).
     - The goals stay at 0.08 and 0.15 mm2 as targets; a goal that is missed
       stands open with its best figure.
     - The core's goal in ``signoff/pending`` with 0.236 mm2; the macro's
       goal belongs to the whole drawn macro, which is not built yet.

The lesser points of the same reviews:

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Finding
     - Fix, test or run
   * - L1
     - The P ladder's tracks all lie above the N ladder's, so OUTN carries
       15.3 fF of wiring against 12.4 fF on OUTP.
     - The tracks are interleaved: 12.6 fF on OUTP and 13.1 fF on OUTN in the
       redrawn core's extracted netlist (``signoff run
       signoff/vl_ladder_core.toml``, design notes, "Drawn ladder core").
   * - L2
     - UP_k and DN_k run 341 um side by side on metal3.
     - Their pin tracks lie eight tracks apart and their links at opposite
       ends of each column: at most 3.5 fF of coupling between UP_k and DN_k
       in the redrawn core's extracted netlist.
   * - L3
     - The 1 um trim steps are half contact head.
     - The steps are res_high_po_5p73, 16.3 um long (996 Ohm in ``switch`` at
       tt_1v80_27, schematic), with contact heads of about 68 Ohm (7 %) from
       the kit's model parameters.
   * - L4
     - MMP is drawn as 5 fingers against the schematic's 10.
     - MMP is drawn as two cells of five fingers, ten in all, as the
       schematic; LVS in ``signoff run signoff/vl_ladder_core.toml``.
   * - L5
     - ``xschem/xschemrc`` fails when PDK is unset.
     - The rc file defaults the kit to sky130A under /opt/pdk; run by
       netlisting ``vl_switch3`` with PDK unset.
   * - L6
     - The trim's messages for a byte-order mark, Latin-1 and UTF-16 files,
       and line numbers that skip comment lines.
     - ``tests/test_trim.py`` (``test_file_in_another_encoding_is_named``,
       ``test_line_numbers_count_comment_lines``).
   * - L7
     - The reason of switch_alone_resistance_match names ss as the weakest
       corner.
     - The reason now says that the low-supply row at every corner covers
       the switch alone.
   * - L8
     - No antenna rules run on the core.
     - Open. Magic's antenna check on the core analysed 100 gates and found
       nothing, but a planted metal3 finger at the UP1 label was not flagged
       either, so the check is not yet shown to fail and is not in
       ``make test``.
   * - L9
     - OUTP and OUTN are labelled on metal2 inside the bottom channel.
     - Open, with the whole macro's ports.
   * - L10
     - The hold costs about six MOS a switch.
     - The hold takes two nfets a switch (MM5, ML7) and the gated driver
       supplies shared from the guard; the selector left the switch, which
       has 32 MOS.
   * - L11
     - In a long power-down VCM and the outputs drift toward VREFL.
     - Read in 20 ms power-downs at tt_1v80_27 and ff_1v98_85 (design
       notes, "Power-down"): at ff they settle 40 mV below VREFL within 1 ms.
   * - L12
     - The datasheet and README gave power-down current and loop margins
       of the macro before the supply guard and PD.
     - Restated from the clean-clone CI run of 56da1a9 (``make datasheet``),
       and the PD port row says that the guard stays on.
