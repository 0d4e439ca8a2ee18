Design notes
============

Each entry is a failure met while building the first cut or closing its
corners and drawing the ladder core, with its cause and the fix taken. Each
figure names its bench and corner and whether the core was the schematic or
the extracted layout.

Simulation time of the whole macro
----------------------------------

The first whole-macro transient (``sim`` at tt_1v80_27, 316 us) took 11
minutes, of which about 110 s went to reading the netlist. ngspice's
subcircuit expansion of the kit's MOS models grows faster than the square of
the number of device instances: 1,000 nfets expanded in 9 s and 2,000 in 53 s
in a bare deck. The first switch cell had 60 transistors and the first trim
cell 208 (a 16-tap selector with its decoder), so the ladder core alone held
about 1,900 kit devices and took 65 s to expand. The cells were redrawn with a
device budget (32 per switch, 30 per trim), wide devices as one instance with
fingers, and the linearity bench keeps one ngspice process per die instead of
two.

Switch levels matched at one corner only
----------------------------------------

The first vl_switch3 sized the VREFH pfet and VREFL nfet down to the VCM gate
at ss_1v62_m40, which met the row there (0.047% of 2R), but the VCM gate is
seven times stronger at tt_1v80_27 (240 Ohm against about 1.6 kOhm for the
other levels), which left 0.30% of 2R at tt_1v80_27 and 0.36% at ff_1v98_85.
The production trim is done once at 27 C and cannot remove a level error. The
second cut makes every path strong (a few hundred ohms at the slow corner) so
that the spread stays under 0.1% of 2R at every corner.

Switch logic leakage
--------------------

With L = 0.15 um logic, one vl_switch3 leaked 88.6 nA at ff_1v98_85, about
1.6 uA for the 18 cells against a 0.1 uA budget for all logic. The logic was
moved to L = 0.35 um (0.15 nA per cell at ff_1v98_85).

On-resistance measurement
-------------------------

The switch bench first took the resistance from two DC points at +-0.5 uA.
The difference is close to the operating point's convergence tolerance and
read 370 Ohm wrong at trim code 15, ff_1v98_85, VCM = 0.88 V. The bench now
takes the small-signal impedance at 1 Hz.

Break-before-make at the slow corner
------------------------------------

With L = 4 um delay inverters in the off-sensing path the largest gap reached
18 ns at ss_1v62_m40, close to the 20 ns budget. L = 3.5 um gives 15.4 ns
(first cut).

Recoder mapping
---------------

Yosys's abc picked sky130_fd_sc_hd__and2_0, which the kit lists as not for
use, and a clock inverter on a data path. The synthesis script now bars the
``_0`` cells and the clock, delay, low-power and probe cells. Instance names
from ``autoname`` were not stable from run to run, so the SPICE converter names
each instance after the net it drives (the startup bench forces flop state by
these names).

VCM current per code
--------------------

The current bench was meant to print the VCM buffer's output current at each
code (finding R3). ngspice's ``.probe`` inserts its measuring source only on
instances of the top level and ignored ``xdut.xbuffer``. A probe source
inside the macro would be an ideal element between blocks, so the bench
printed VCM's offset from the reference midpoint at every code instead. Held
for 4 us a code, those figures were recovery transients (finding C8). The
per-code VCM offset and current now come from DC operating points of the
buffer and the core in the ``vcm_codes`` bench, whose zero-volt probe sits
between the buffer and the core on the bench, outside any block.

Linearity sweep time
--------------------

One linearity sample first took about 2.5 minutes: 526 cold operating points
of about 230 Newton iterations each. The sweeps then ran as DC sweeps in one
ngspice process per die, which brought a sample to 70 to 123 s of CPU. That
is still far over the 20 s budget, and the first note on the cause was wrong.
It blamed the switch logic that flips at every code, but the kit needs
ngspice's HSPICE compatibility mode (``ngbehavior=hsa``), and in that mode a
DC sweep solves every point from a cold start. Each code therefore costs one
whole operating point, which was measured at 48 to 113 Newton iterations and
0.2 to 0.38 s of CPU for the core and buffer at tt_1v80_27. A die needs 526
such points, so no setting of the sweep could reach 20 s.

Attempts at full transistor sweeps, each one sample of the first-cut core:

1. KLU for the DC sweeps, a looser ``reltol`` and other ``itl2`` limits gave
   no gain (first cut).
2. A ``.nodeset`` on the ten VCM buffer nodes cut one sweep from 86 to 75 s
   with the same curve within 1 nV (design review of the first cut).
3. Gray-order sweeps, ``noopiter`` and a transient staircase gave no gain
   either, because each code's edge brings small time steps (design review of
   the first cut). The cost per point is a cold operating point, so even the
   re-cut switch's device count cannot bring two 256-code sweeps under 45 s.

The linearity bench now takes the route that the architecture names for this
case. Each die's legs (switch, trim and unit resistors from the reference pin
to the ladder node) at each of the three levels, its series units, the
references' own draw and VCM's source and output resistance are read from
four transistor operating points at each setting
(``vigilladder/ladder_network.py``), and the 256 codes are solved on that
network. The poly resistors of the kit are linear, and a switch carries at
most a few microamps, so the network stands for the die. A die costs 8
operating points at tt_1v80_27 and 12 at the other corners (the production
trim's measurement at 27 C and 1.8 V, then the corner before and after trim).
Its figures are model figures of the simulated die. The rows
linearity_model_curve and linearity_model_inl of the project's configuration
hold the model to full transistor sweeps of the same die at every corner
(``linearity_check`` bench), and linearity_model_curve_mismatch does so on two
seeds at tt_1v80_27. The first check at tt_1v80_27 on two seeds read at most
0.00056 LSB between the curves and 0.00036 LSB in worst INL (schematic core).

CPU time of one sample, measured with ``/usr/bin/time`` over ``signoff sim
signoff/vigilladder.toml linearity --corner C --samples 2`` and halved, on
the 8-core machine while three other simulation jobs ran (first two
columns: schematic core, first-cut switch); the last column is one die of the
bench's command run alone with signoff's ngspice settings on the extracted
core with its fingers merged and the re-cut switch and trim, without
signoff's own set-up of the run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full sweeps (first cut)
     - Network from operating points
     - Network, extracted core
   * - tt_1v80_27
     - 125 s
     - 7.1 s
     - 5.2 s
   * - ss_1v62_m40
     - 255 s
     - 12.2 s
     - 9.6 s
   * - ff_1v98_85
     - 145 s
     - 8.7 s
     - 7.0 s

Network model on two-segment units
----------------------------------

When every unit was split into two 265 um segments for the layout, the
linearity bench refused every die ("T1P ends at code 0 and leaves -505 LSB"),
and ``linearity_check`` at tt_1v80_27 failed the same way. The network reader
took a series unit's current from its first segment but signed it against the
node at the unit's far end, which the first segment no longer touches, so
every series conductance came out negative. The current is now signed at the
node that the chain leaves. The check then read 0.00023 LSB between the model
and the full sweeps at tt_1v80_27, 0.00021 at ss_1v62_m40 and 0.0021 at
ff_1v98_85 (schematic core, first-cut switch, ``linearity_check``).

Switch re-cut for leakage and power order
-----------------------------------------

The re-cut vl_switch3 keeps 34 transistors. Its VREFH pfet is standard-VT,
its VCM pfet low-VT and long, and the gates of the pfets on VREFH are driven
from vhigh, which four devices select from VDD while VDD is present and from
VREFH while it is absent. Figures below are ``switch`` bench runs
(schematic).

- Break-before-make was lost from VCM to VREFL: the VREFL nfet's gate rose
  before the VCM pfet's 2.5 pF gate had turned off (-0.11 ns at tt_1v80_27,
  -3.8 ns at ff_1v98_85 at 1.62 V), and the long gm pull-up made the gaps into
  VCM 27 to 44.7 ns. The gm pull-up is now 1/0.35, the gmb driver 12/0.35 and
  the gl pull-up 0.42/8; the gaps read 2.35 to 11.7 ns at every corner.
- vhigh sagged from 1.62 V to 1.19 V while gmb charged the VCM pfet through
  the 2/0.35 VDD selector, so the VREFH pfet turned on before the VCM pfet
  was off (-8.2 ns, scratch deck of the switch at ff, 85 C, 1.62 V). The
  selector is now 20/0.35; the gap there reads 2.35 ns.
- The VCM pfet at 300/1 um leaked 17.1 nA from VREFH at ff_1v98_85 with VDD at
  1.62 V (budget 5 nA). At 140/2 it leaks 2.56 nA, and the VCM nfet, now
  240/0.15, carries the VCM level at the slow corner. The VREFH pfet (50/0.35)
  and VREFL nfet (5/0.15) sit in the middle of the VCM path's spread, so the
  switch alone matches within 0.031 to 0.049 % of 2R at every corner and
  crossing.
- With VDD at 0 V and the references up, VREFH delivers at most 2.6e-4 uA into
  one switch and its trim. The switch bench ties VCM to the dead rail through
  10 kOhm, so its n+ diffusions at VCM sit 0.30 V below the VREFL p-well
  (``dead_forward_bias_tied_vcm_mv``). The macro does not hold VCM there; see
  "Junctions with VDD off" below.

Junctions with VDD off
----------------------

``startup`` now prints the worst forward bias over every VCM-side junction of
the core and the buffer while VDD is held at 0 V in the references-first run
(``dead_forward_bias_mv``). In the macro VCM does not fall to 0 V: the VREFH
pfets' leakage lifts the legs to 0.64 to 0.86 V, and the follower M1 lets VCM
down only to about one VSG above its gate, so VCM sits at 0.60 V and the
n+ diffusions in the VREFL p-well are 0.30 V reverse-biased at every corner.
The one forward-biased junction was Y, the drain of the source legs MPF and
MPH in the VDD n-well. MK (low-VT, gate at the dead VDD) leaked from VCM into
Y, which rose 12.2, 8.8 and 25.1 mV above the dead rail at tt_1v80_27,
ss_1v62_m40 and ff_1v98_85. A VDD-off detector powered from VREFH (MOP 0.42/4
in its own VREFH well, MON 0.42/1) now drives MYD, which holds Y at VSS while
VDD is off; the worst forward bias reads -0.0007, -0.0005 and 0.0007 mV
(``startup``, extracted core and schematic buffer). A clamp of VCM to VREFL,
the first idea, would have forward-biased M1's drain X into its VCM well by
up to 0.15 V, and was not drawn. VREFH's current with VDD off, the start-up
time, the loop margin and the shunt ratio did not change.

Trim gates at the VCM level
---------------------------

The first drawn trim used standard-VT pfets (400/0.35) beside low-VT nfets.
At VCM at ss, -40 C, 1.62 V neither gate conducts well (the nfet has 0.72 V
of gate drive with its p-well at VREFL), so the four conducting pairs added
about 5.1 kOhm at the VCM level and switch_resistance_match read 0.96 % of 2R
at ss_1v62_m40 and 1.28 % at the crossing ss_1v62_m40_rlow (``switch``,
schematic). Low-VT pfets conduct at VCM, but at VREFH with VDD at 1.62 V an
off bypass pfet has 0.12 V of off bias and shunts its bit's steps, most for
bit 3. The attempts, as ``switch`` runs at the two binding crossings:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Low-VT pfet, bits 0 / 1 / 2 / 3
     - ss_1v62_m40_rlow
     - ff_1v98_85_rhigh at 1.62 V
   * - 1
     - 600/0.5 on every bit
     - 0.108 % (misses)
     - not run (steps 780 to 889 Ohm at ff_1v98_85 at 1.62 V)
   * - 2
     - 400/0.5, nfet 200/0.15
     - 0.103 % at ss_1v62_m40 (misses)
     - not run
   * - 3
     - 800/0.5 on every bit
     - 0.0919 %
     - 0.0921 %, step from code 7 to 8 21 % short
   * - 4
     - 1000/0.6 on every bit
     - 0.0966 %
     - 0.0664 %
   * - 5
     - 600/0.35, 800/0.5, 800/0.5, 1000/0.75
     - 0.0932 %
     - 0.0604 %
   * - 6
     - 800/0.35, 800/0.5, 800/0.5, 1000/0.75
     - 0.0912 %
     - 0.0627 %, steps 1,119 to 1,195 Ohm

Attempt 6 is kept: each bit's pair keeps one size, so the same four sizes
conduct at every code, and the length follows the resistance the bit
shunts. The code-8 trim's gates move the leg by under 200 Ohm from 27 C,
1.8 V (budget 500 Ohm). The cost is VCM load: 1,830 um2 of conducting pfet
gate per trim against 560 in the first cut, and the VCM loop's worst margin
fell from 61.1 to 51.2 degrees at ff_1v98_85 (``vcm_loop``, schematic,
before the buffer re-cut), above the 45 degree row but under the 60 degree
target.

VCM buffer re-cut
-----------------

The shunt M2 now carries a standing current from its own mirror leg, and an
nfet gated by VDD sits in series with it. Failures met on the way, each from
schematic runs with the first-cut switch unless noted:

- The loop and shunt decks named each case as ``x$case.xbuf`` inside a
  ``foreach``. ngspice reads the dot as part of the variable's name, so every
  reference expanded to ``m.x`` and the decks printed their initial values
  (180 degrees, 1e9 dB). The case name is now written ``{$case}``.
- VCM sat 9.6 mV above the midpoint at ss_1v62_m40, because the follower M1
  runs at 0.2 V of source-drain voltage against its replica's 0.6 V. The
  divider's upper half is 47 um longer, which centres the offset over the
  corners (+6.2 mV at ss, -4.5 mV at ff at code 42).
- Timed from the later ramp and judged on the shunt's bias X as well as VCM,
  start-up gave no figure with the supply first at tt_1v80_27: the bias node
  charged 14 pF of long gates through 8 MOhm, and then VCM overshot while M1
  charged 29 pF of CX. The mirrors now have a quarter of the gate area, CX is
  10 pF behind a 350 kOhm zero resistor, and a low-VT nfet from VREFH holds X
  near 0.4 V while VCM is low (10 pA in operation at ff_1v98_85). A start-up
  clamp into VCM was tried and dropped, because it sourced 144 nA from VREFH
  in operation at ff_1v98_85. Returning CX to VCM cut the margin to 20
  degrees at ff_1v98_85.
- With the first-cut switch, VCM was held at VREFH while VDD was off, and the
  shunt drew up to 5.1 uA from VREFH. The nfet gated by VDD now blocks the
  shunt while VDD is off, and a diode across the shunt's degeneration lets it
  sink several uA when VCM comes up high.
- The first shunt deck put each code on its own buffer and core, so under
  mismatch every code was a different die (least ratio 3.55). One instance
  now takes every code in turn through ``alterparam``.
- At ff_1v98_85 with VDD at 1.62 V the first-cut switches leaked 2.4 uA into
  VCM, which sat 198 to 362 mV high with the loop open. The re-cut switch
  removes that leakage; the row vcm_phase_margin_low_supply holds it.

Figures of the re-cut with the first-cut switch (schematic): phase margin
67.9, 77.8 and 66.6 degrees at tt_1v80_27, ss_1v62_m40 and ff_1v98_85
(``vcm_loop``), least DC loop gain 15.9 dB, buffer supply 0.94, 0.78 and
1.14 uA, least shunt ratio over 40 seeds 4.33 at ss_1v62_m40 (``vcm_shunt``,
samples 40), start-up 40.6, 42.2 and 37.4 us in the slower order
(``startup``). The figures with the re-cut switch and the extracted core are
in the README.

VCM start-up on the extracted core
----------------------------------

With the re-cut switch and the extracted core, ``startup`` gave no figure at
tt_1v80_27: VCM reached the midpoint, but the shunt's bias X rang and had not
settled 120 us after the ramps. The extracted core puts about 135 pF on VCM
(from VCM's slope against the net current into it in the supply-first start),
not the 48 pF of the schematic estimate, which moved the loop's second pole
down; the margin at tt_1v80_27 had fallen to 46.3 degrees. CX is now 5 pF and
RZ 2.1 MOhm (zero near 15 kHz), which damps X. The start-up clamp MC is 4/1 um,
so VCM keeps up with the reference ramp at ff_1v98_85 (51.0 us before), and a
low-VT nfet gated by VDD in series with it stops it charging VCM from VREFH
while VDD is off (5.44 uA from VREFH before, against the 5 uA row). A higher
divider tap for the X clamp (VCM 50 to 56 us late) and a 3.3 pF CX (53 us) were
tried and dropped. ``startup`` then reads 44.4, 40.3 and 40.7 us at
tt_1v80_27, ss_1v62_m40 and ff_1v98_85 with the supply first, 4.39 uA from
VREFH with VDD held at 0 V at tt_1v80_27, and ``vcm_loop`` 48.3, 47.3 and 59.4
degrees (schematic buffer, extracted core). The margins at tt and ss are thin
against the 45 degree row and under the 60 degree target.

Drawn ladder core
-----------------

The core is drawn by ``layout/vl_ladder_core.tcl`` in Magic. Failures met in
``signoff run signoff/vl_ladder_core.toml --only drc,lvs``:

- The tap procedure chose the tap type by the band's name, so the switches'
  vhigh islands got p-taps in their n-wells (1,900 markers). The tap type now
  follows the tap's net.
- One tap per band at a column's left edge left devices up to 20 um from a tap
  (latch-up rules LU.2, LU.2.1, LU.3). Every band has a tap at both edges. In
  a trim column wider than about 32.5 um the middle still fails LU.3, which
  bounds the trim column's width.
- The n-well ring overlapped the deep n-well by 0.5 um against 1.03 um. The
  deep n-well now reaches 1 um past its band.
- The kit generator draws a gate contact at both ends of each finger, and the
  lone bottom pads were under metal1's minimum area (928 markers). The bottom
  pads are joined by a bar.
- Metal3 notches and small metal3 areas at pads on 0.3 um tracks (met3.2,
  met3.6). Tracks are 0.4 um wide, and every pad is as tall as its track.
- The redrawn switch schematic changed eleven sizes under the drawn row, and
  the trim's pfets became low-VT 800 to 1000 um. The script's device table
  follows the schematics; LVS compares sizes within 1 %.
- core_step first drove VCM from the VCM buffer's schematic, so signoff
  judged core_settling on the schematic only. VCM is now fed through 12 kOhm,
  more than the buffer's low-frequency output resistance at every corner
  (7.2, 9.0 and 11.5 kOhm at ff, tt and ss); the settling figures agree with
  the buffer's within 0.2 ns.
- The first drawing measured 0.393 mm2, and 0.528 mm2 once the trims' pfets
  grew, against the architecture's 0.08 mm2. Three attempts to shrink it are
  recorded (``signoff run signoff/vl_ladder_core.toml --only drc,lvs`` after
  each step, area from ``vl_ladder_core.area_um2``):

  1. Wider trim columns with 50 um fingers, narrower switch columns, shared
     straps and a 0.7 um track pitch: 0.406 mm2. The row under the array
     (478 um wide, five 51 um VREFH bands for the trims running through all
     22 columns) set the area.
  2. The four trims moved out of the row into two blocks beside the array,
     each with its own wells and straps: 0.238 mm2. The first run failed
     metal4 spacing where the trims' dropping links ran 0.2 um beside a
     switch column's rising links; each block now slides outward until its
     links are a link pitch clear.
  3. 0.6 um straps for the nets that carry no ladder current, the trim's bit 0
     and bit 3 pfets in the schematic's 40 um fingers, the trim blocks
     standing on the array's VSS track, neighbouring trim steps joined in
     metal1, and supply drops in free metal4 at the row's edge: 0.197 mm2.

  The full run then passed (DRC clean, LVS 876 devices, 28,980 fF of wiring,
  core_settling 3.454, 3.800 and 3.075 us at tt_1v80_27, ss_1v62_m40 and
  ff_1v98_85, extracted) at 0.197 mm2. The width was the 18 switch columns
  (341 um, each 17 um wide for its metal4 links), and the height the array
  with its channels (349 um), the switch row (195 um) and the trim blocks'
  five VREFH bands.

- The redraw for the supply guard first put the guard in one column 54 um
  wide, two of its 15 um channels to a band, and the middle of the column
  lay more than 15 um from its taps (LU.2 and LU.3, 25 markers). The guard
  now stands in two columns of at most 28 um, and g and d2 pass between
  them on connector tracks.
- Once the trim blocks grew wider than the row, the trims' supply drops at the
  row's edge ran through the blocks' links (85 metal4 spacing markers, and
  VREFH joined to the trim outputs in LVS). The drops now pass outside both
  the row and the blocks.
- Three more attempts on the area followed, each judged by ``signoff run
  signoff/vl_ladder_core.toml --only drc,lvs`` unless the drawing's outline
  alone ruled it out:

  4. The switches without their own supply selectors, the guard in two
     columns between the P and N switches, MMP in the schematic's ten 14 um
     fingers (two generated cells of five, whose widths LVS adds), P and N
     tracks side by side in the array's bottom channel, and the UP and DN pin
     tracks eight tracks apart: 0.2356 mm2. The row is 387 um wide with the
     guard's 46 um, and MMP's two halves take a third VREFH band.
  5. The trim steps as res_high_po_5p73 first went into bands of their own
     under each trim column, which raised the trim blocks 120 um above the
     array. Each trim now stands in two columns, bits 0 and 1 and bits 2 and
     3, each with its steps between two dummies, so the blocks have three
     VREFH bands instead of five and end level with the array: 0.2371 mm2,
     and 0.2390 mm2 with the guard's latest sizes.
  6. Switch columns 19.5 um wide instead of 17, and trim columns 30 um wide
     instead of 32.5: 0.254 and 0.258 mm2 from the drawing's outline, because
     the switches keep their bands at the larger width and a trim's pfet pair
     no longer fits one band at the smaller. A gap of 0.8 um between devices
     instead of 1.2 um: 0.2353 mm2 with the shorter steps below, kept.

- The first step length, 18.72 um, came from an operating point of the kit's
  ngspice library, where the former 1 um step of res_high_po_0p69 reads
  1,125 Ohm. signoff's models read that step at 996.7 Ohm in the switch
  bench (schematic, tt_1v80_27), and the 18.72 um step at 1,133 Ohm. The
  steps are now 16.3 um long and read 996.0 Ohm there. The kit's model gives
  their contact heads 68 Ohm (7% of the step) against 390 Ohm in the former
  step.

With the switch's two hold nfets (MM5 and ML7) the core measures 0.2363 mm2,
and the full run passes with the goal on the area open (DRC clean, LVS 860
devices and 39 ports, 32,449 fF of wiring, core_settling 3.482, 3.832 and
3.099 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_85, extracted). In the
extracted netlist OUTP carries 12.6 fF of wiring and OUTN 13.1 fF, and UP_k
and DN_k couple by at most 3.5 fF, against 23 fF while their links stood side
by side in each switch column. The core measures 409 x 578 um. Its upper part
is the array with its channels (345 um) between two trim blocks of four
columns each, and the switch row is about 225 um tall, of which about 117 um
are channels between its ten bands. The guard's MGP, MSD and MVN (10, 10 and 5
um fingers) set the height of three of those bands for all 18 switches. The
next lever is still the switches' logic in two rows of standard-cell height,
which replaces the bands and channels of the switch row.

Simulation time on the extracted core
-------------------------------------

Magic extracts every finger of a transistor as a device of its own, so the
extracted core held 2,433 transistors against the schematic's 708, with 5,853
wiring capacitors. On it a whole-macro ``sim`` run took 13.6 CPU-minutes at
tt_1v80_27 (schematic core about 4), an operating point 2 s, and
``linearity_check`` 7.6 CPU-minutes a seed. Two changes, each checked to give
the same figures to every printed digit:

- KLU (``.option klu``) for the whole-macro transients and the DC decks: one
  operating point of the extracted core fell from 2.0 to 0.5 s, a ``sim`` run
  from 13.6 to 7.2 CPU-minutes. ``.noise`` keeps the default solver. The
  ``ladder`` bench lost the binary pair's operating point under KLU at code
  13 (singular matrix at its reference node) in the first timed CI run, and
  went back to the default solver (28.2 % at tt_1v80_27, 6 CPU-minutes).
- ``scripts/merge_fingers.py`` joins the fingers of each transistor of
  Magic's netlist into one device with the summed width, areas and
  perimeters and nf fingers, as the schematic draws them, and the benches
  simulate that netlist (signoff's ``extracted`` key, which holds it to the
  schematic by LVS). ``linearity_check`` fell from 1,366 to 480 CPU-seconds
  for three seeds at tt_1v80_27.

On the unmerged netlist the network model missed the full sweeps by 0.0031
LSB at tt_1v80_27 and by 0.0066 LSB on one seed (``linearity_check``), against
0.0002 LSB on the merged one. On the merged netlist one seed at ff_1v98_85 read
0.0069 LSB in one run (0.0034 on the other) over the 0.005 LSB of
linearity_model_curve_mismatch; on the tree after the VCM buffer's start-up
clamp the same check read 0.0021, 0.0025 and 0.0021 LSB (no mismatch, seeds 1
and 2), and the 0.0069 did not reproduce. The curves parted only at codes 192
to 201. A probe run that printed every leg current at all 256 codes found the
cause: the VREFH and VREFL conductances were measured with every input up and
every input down, where the trimmed legs 1 and 2 have only 2 to 4 mV across
them, so a leakage current of a few pA in the trim cells at 85 C entered
their conductance about 150 times over. Two attempts:

1. The two states with every input up or down became states whose legs
   alternate between VREFH and VREFL: 0.0011 to 0.0012 LSB at ff_1v98_85, but
   0.00057 at tt_1v80_27, because those states load the references and VCM
   as no code does (the reference draw was 8 to 12 nA off).
2. The die is measured at codes 213, 170, 42 and 85, whose legs alternate
   between a reference and VCM, so every leg that a code uses has 0.2 to 0.4 V
   across it and the references carry real codes' loads. Still four operating
   points a setting: 0.00057, 0.00061 and 0.00066 LSB at ff_1v98_85 (no
   mismatch, seeds 1 and 2), 0.00022 at tt_1v80_27 and 0.00017 at ss_1v62_m40,
   and the worst INL of model and sweeps differ by at most 0.00048 LSB.
   CPU per sample is 6.0, 9.6 and 6.1 s at tt, ss and ff.

These runs took the core of the layout before the trims moved beside the
array. ``tests/test_ladder_network.py`` solves a linear die with 1 pA offsets
in every leg, which the old states missed by up to 0.0067 LSB and the new
ones by 0.00005. linearity_model_curve_mismatch keeps its typical corner,
because each seed's full sweeps cost about three CPU-minutes.

The VCM loop deck held its eight loads as eight copies of the buffer and the
core, and each ngspice process grew to 4.7 GB on the extracted core; one run
was killed for memory while other benches ran. One die now takes the eight
loads in turn through ``alterparam``, which also keeps one seed's mismatch
for every load, and needs 0.56 GB with the same figures.

The start-up bench forces leg 1's flops through ``.ic`` on two inner nodes of
the kit's flop. Their names in the kit's SPICE end in ``#``, which the
netlist that signoff extracts from the kit's layout drops, and ngspice
stopped with a syntax error. The bench now names them as extracted.

Crossings of the operating range
--------------------------------

Each block's shortest bench ran once at the crossings of the operating range
(``make crossings``, configurations ``signoff/crossings/crossings.toml`` and
``signoff/crossings/core_crossings.toml``, which add the seven crossings to
the project's three corners), with the rows of the project's configuration
judged at each. The table below is the output of
``scripts/crossings_table.py`` over those runs, made on the drawn core with
the trims beside the array, the VCM buffer with its VDD-off hold and the
network model measured at four codes; the make target's commands ran one
bench at a time with ``-j 2``, outside make. ``linearity`` ran two seeds and ``vcm_shunt``
forty at each crossing, and ``core_step`` is the drawn core's own bench.
Every row met at every crossing, so no crossing is kept as a row of its own.
The thinnest are the VCM loop (47.0 degrees at ss_1v62_m40_rlow, 48.4 at
fs_1v80_27 and 49.6 at sf_1v80_27, against 45), switch_resistance_match at
ss_1v62_m40_rlow (0.091 % of 2R against 0.1 %), the core's settling at
ff_1v98_85_rhigh and ss_1v62_85_rhigh (4.13 and 4.04 us against 5 us), and the
VCM shunt ratio at ss_1v62_m40_rlow (4.12 against 3). Because the VCM
buffer gained its VDD-off hold, ``startup`` also ran at ff_1v62_85 and
ss_1v62_m40_rlow (``signoff sim signoff/crossings/crossings.toml startup``,
outside the table): start-up 41.7 and 28.9 us, VREFH current with VDD off 1.92
and 2.52 uA, and a worst forward bias of 0.0007 and 0 mV, all met.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 34 20

   * - Crossing
     - Bench
     - Row
     - Figure
     - Status
   * - ff_1v62_85
     - core_step
     - core_settling
     - 3.0898 us (at most 5) at ff_1v62_85
     - met
   * - ff_1v98_85_rhigh
     - core_step
     - core_settling
     - 4.12866 us (at most 5) at ff_1v98_85_rhigh
     - met
   * - fs_1v80_27
     - core_step
     - core_settling
     - 3.45662 us (at most 5) at fs_1v80_27
     - met
   * - sf_1v80_27
     - core_step
     - core_settling
     - 3.45171 us (at most 5) at sf_1v80_27
     - met
   * - ss_1v62_85_rhigh
     - core_step
     - core_settling
     - 4.03717 us (at most 5) at ss_1v62_85_rhigh
     - met
   * - ss_1v62_m40_rlow
     - core_step
     - core_settling
     - 2.83811 us (at most 5) at ss_1v62_m40_rlow
     - met
   * - tt_1v62_85
     - core_step
     - core_settling
     - 3.58115 us (at most 5) at tt_1v62_85
     - met
   * - ff_1v62_85
     - linearity
     - dnl_trimmed
     - 0.0933593 LSB (at most 0.5) at ff_1v62_85 sample 2; 2 values from 0.093292 to 0.093359
     - met on the schematic
   * - ff_1v62_85
     - linearity
     - inl_trimmed
     - 0.276003 LSB (at most 1) at ff_1v62_85 sample 2; 2 values from 0.26975 to 0.276
     - met on the schematic
   * - ff_1v62_85
     - linearity
     - dnl_untrimmed_stretch
     - 0.0933593 LSB (at most 0.5) at ff_1v62_85 sample 2; 2 values from 0.093292 to 0.093359
     - met on the schematic
   * - ff_1v98_85_rhigh
     - linearity
     - dnl_trimmed
     - 0.0702901 LSB (at most 0.5) at ff_1v98_85_rhigh sample 2; 2 values from 0.069865 to 0.07029
     - met on the schematic
   * - ff_1v98_85_rhigh
     - linearity
     - inl_trimmed
     - 0.21943 LSB (at most 1) at ff_1v98_85_rhigh sample 2; 2 values from 0.21358 to 0.21943
     - met on the schematic
   * - ff_1v98_85_rhigh
     - linearity
     - dnl_untrimmed_stretch
     - 0.0693947 LSB (at most 0.5) at ff_1v98_85_rhigh sample 2; 2 values from 0.069343 to 0.069395
     - met on the schematic
   * - fs_1v80_27
     - linearity
     - dnl_trimmed
     - 0.0835017 LSB (at most 0.5) at fs_1v80_27 sample 2; 2 values from 0.083458 to 0.083502
     - met on the schematic
   * - fs_1v80_27
     - linearity
     - inl_trimmed
     - 0.248019 LSB (at most 1) at fs_1v80_27 sample 2; 2 values from 0.24195 to 0.24802
     - met on the schematic
   * - fs_1v80_27
     - linearity
     - dnl_untrimmed_stretch
     - 0.0835017 LSB (at most 0.5) at fs_1v80_27 sample 2; 2 values from 0.083458 to 0.083502
     - met on the schematic
   * - sf_1v80_27
     - linearity
     - dnl_trimmed
     - 0.0835641 LSB (at most 0.5) at sf_1v80_27 sample 2; 2 values from 0.083508 to 0.083564
     - met on the schematic
   * - sf_1v80_27
     - linearity
     - inl_trimmed
     - 0.248773 LSB (at most 1) at sf_1v80_27 sample 2; 2 values from 0.24265 to 0.24877
     - met on the schematic
   * - sf_1v80_27
     - linearity
     - dnl_untrimmed_stretch
     - 0.0835641 LSB (at most 0.5) at sf_1v80_27 sample 2; 2 values from 0.083508 to 0.083564
     - met on the schematic
   * - ss_1v62_85_rhigh
     - linearity
     - dnl_trimmed
     - 0.0719253 LSB (at most 0.5) at ss_1v62_85_rhigh sample 2; 2 values from 0.071882 to 0.071925
     - met on the schematic
   * - ss_1v62_85_rhigh
     - linearity
     - inl_trimmed
     - 0.209939 LSB (at most 1) at ss_1v62_85_rhigh sample 2; 2 values from 0.20363 to 0.20994
     - met on the schematic
   * - ss_1v62_85_rhigh
     - linearity
     - dnl_untrimmed_stretch
     - 0.0719253 LSB (at most 0.5) at ss_1v62_85_rhigh sample 2; 2 values from 0.071882 to 0.071925
     - met on the schematic
   * - ss_1v62_m40_rlow
     - linearity
     - dnl_trimmed
     - 0.102829 LSB (at most 0.5) at ss_1v62_m40_rlow sample 2; 2 values from 0.10276 to 0.10283
     - met on the schematic
   * - ss_1v62_m40_rlow
     - linearity
     - inl_trimmed
     - 0.307364 LSB (at most 1) at ss_1v62_m40_rlow sample 2; 2 values from 0.3011 to 0.30736
     - met on the schematic
   * - ss_1v62_m40_rlow
     - linearity
     - dnl_untrimmed_stretch
     - 0.102829 LSB (at most 0.5) at ss_1v62_m40_rlow sample 2; 2 values from 0.10276 to 0.10283
     - met on the schematic
   * - tt_1v62_85
     - linearity
     - dnl_trimmed
     - 0.0807205 LSB (at most 0.5) at tt_1v62_85 sample 2; 2 values from 0.080667 to 0.080721
     - met on the schematic
   * - tt_1v62_85
     - linearity
     - inl_trimmed
     - 0.237044 LSB (at most 1) at tt_1v62_85 sample 2; 2 values from 0.23076 to 0.23704
     - met on the schematic
   * - tt_1v62_85
     - linearity
     - dnl_untrimmed_stretch
     - 0.0807205 LSB (at most 0.5) at tt_1v62_85 sample 2; 2 values from 0.080667 to 0.080721
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_resistance_match
     - 0.0540145 % of 2R (at most 0.1) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_resistance_match_low_supply
     - 0.0540145 % of 2R (at most 0.1) at ff_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_alone_resistance_match
     - 0.0479148 % of 2R (at most 0.1) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_reference_leakage
     - 2.55576 nA (at most 5) at ff_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_dead_supply_current
     - 0.000115697 uA (at most 5) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_break_before_make_min
     - 2.4827 ns (at least 1) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - switch
     - switch_break_before_make_max
     - 8.6899 ns (at most 20) at ff_1v62_85
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_resistance_match
     - 0.0313451 % of 2R (at most 0.1) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_resistance_match_low_supply
     - 0.0627418 % of 2R (at most 0.1) at ff_1v98_85_rhigh vdd=1.62
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_alone_resistance_match
     - 0.0313451 % of 2R (at most 0.1) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_reference_leakage
     - 2.55576 nA (at most 5) at ff_1v98_85_rhigh vdd=1.62
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_dead_supply_current
     - 0.000115666 uA (at most 5) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_break_before_make_min
     - 2.9533 ns (at least 1) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - switch
     - switch_break_before_make_max
     - 5.0735 ns (at most 20) at ff_1v98_85_rhigh
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_resistance_match
     - 0.0397709 % of 2R (at most 0.1) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_resistance_match_low_supply
     - 0.0337242 % of 2R (at most 0.1) at fs_1v80_27 vdd=1.62
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_alone_resistance_match
     - 0.0397709 % of 2R (at most 0.1) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_reference_leakage
     - 0.22795 nA (at most 5) at fs_1v80_27 vdd=1.62
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_dead_supply_current
     - 3.60112e-05 uA (at most 5) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_break_before_make_min
     - 3.2554 ns (at least 1) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - switch
     - switch_break_before_make_max
     - 6.6707 ns (at most 20) at fs_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_resistance_match
     - 0.044749 % of 2R (at most 0.1) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_resistance_match_low_supply
     - 0.0418093 % of 2R (at most 0.1) at sf_1v80_27 vdd=1.62
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_alone_resistance_match
     - 0.044749 % of 2R (at most 0.1) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_reference_leakage
     - 0.0197776 nA (at most 5) at sf_1v80_27 vdd=1.62
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_dead_supply_current
     - 3.82191e-05 uA (at most 5) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_break_before_make_min
     - 3.5464 ns (at least 1) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - switch
     - switch_break_before_make_max
     - 7.9689 ns (at most 20) at sf_1v80_27
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_resistance_match
     - 0.0421034 % of 2R (at most 0.1) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_resistance_match_low_supply
     - 0.0421034 % of 2R (at most 0.1) at ss_1v62_85_rhigh vdd=1.62
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_alone_resistance_match
     - 0.0421034 % of 2R (at most 0.1) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_reference_leakage
     - 0.272886 nA (at most 5) at ss_1v62_85_rhigh vdd=1.62
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_dead_supply_current
     - 0.000100362 uA (at most 5) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_break_before_make_min
     - 3.7635 ns (at least 1) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - switch
     - switch_break_before_make_max
     - 10.3002 ns (at most 20) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_resistance_match
     - 0.0912281 % of 2R (at most 0.1) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_resistance_match_low_supply
     - 0.0912281 % of 2R (at most 0.1) at ss_1v62_m40_rlow vdd=1.62
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_alone_resistance_match
     - 0.0494128 % of 2R (at most 0.1) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_reference_leakage
     - 0.0192001 nA (at most 5) at ss_1v62_m40_rlow vdd=1.62
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_dead_supply_current
     - 3.06886e-05 uA (at most 5) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_break_before_make_min
     - 3.2005 ns (at least 1) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - switch
     - switch_break_before_make_max
     - 12.3357 ns (at most 20) at ss_1v62_m40_rlow
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_resistance_match
     - 0.044865 % of 2R (at most 0.1) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_resistance_match_low_supply
     - 0.044865 % of 2R (at most 0.1) at tt_1v62_85 vdd=1.62
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_alone_resistance_match
     - 0.044865 % of 2R (at most 0.1) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_reference_leakage
     - 0.398293 nA (at most 5) at tt_1v62_85 vdd=1.62
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_dead_supply_current
     - 0.000105829 uA (at most 5) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_break_before_make_min
     - 3.0327 ns (at least 1) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - switch
     - switch_break_before_make_max
     - 9.0333 ns (at most 20) at tt_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - vcm_loop
     - vcm_phase_margin
     - 59.101 deg (at least 45) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 59.101 deg (at least 45) at ff_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_loop
     - vcm_phase_margin
     - 64.586 deg (at least 45) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 63.6568 deg (at least 45) at ff_1v98_85_rhigh vdd=1.62
     - met on the schematic
   * - fs_1v80_27
     - vcm_loop
     - vcm_phase_margin
     - 48.4325 deg (at least 45) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 48.5066 deg (at least 45) at fs_1v80_27 vdd=1.62
     - met on the schematic
   * - sf_1v80_27
     - vcm_loop
     - vcm_phase_margin
     - 49.7293 deg (at least 45) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 49.608 deg (at least 45) at sf_1v80_27 vdd=1.62
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_loop
     - vcm_phase_margin
     - 53.6844 deg (at least 45) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 53.6844 deg (at least 45) at ss_1v62_85_rhigh vdd=1.62
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_loop
     - vcm_phase_margin
     - 47.0449 deg (at least 45) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 47.0449 deg (at least 45) at ss_1v62_m40_rlow vdd=1.62
     - met on the schematic
   * - tt_1v62_85
     - vcm_loop
     - vcm_phase_margin
     - 56.1871 deg (at least 45) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 56.1871 deg (at least 45) at tt_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v62_85
     - vcm_shunt
     - vcm_shunt_ratio
     - 5.74059 ratio (at least 3) at ff_1v62_85 sample 33; 40 values from 5.7406 to 13.623
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_shunt
     - vcm_shunt_ratio
     - 6.46709 ratio (at least 3) at ff_1v98_85_rhigh sample 33; 40 values from 6.4671 to 16.429
     - met on the schematic
   * - fs_1v80_27
     - vcm_shunt
     - vcm_shunt_ratio
     - 9.27174 ratio (at least 3) at fs_1v80_27 sample 3; 40 values from 9.2717 to 2069.5
     - met on the schematic
   * - sf_1v80_27
     - vcm_shunt
     - vcm_shunt_ratio
     - 7.69021 ratio (at least 3) at sf_1v80_27 sample 25; 40 values from 7.6902 to 72.578
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_shunt
     - vcm_shunt_ratio
     - 10.1285 ratio (at least 3) at ss_1v62_85_rhigh sample 25; 40 values from 10.129 to 224.22
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_shunt
     - vcm_shunt_ratio
     - 4.11888 ratio (at least 3) at ss_1v62_m40_rlow sample 3; 40 values from 4.1189 to 53.861
     - met on the schematic
   * - tt_1v62_85
     - vcm_shunt
     - vcm_shunt_ratio
     - 7.69742 ratio (at least 3) at tt_1v62_85 sample 25; 40 values from 7.6974 to 44.358
     - met on the schematic

Noise analysis without an input
-------------------------------

The noise bench first aborted with "ac input not found": ngspice's ``.noise``
needs an AC value on its input source even though only the output noise is
used. The reference source and the unit resistor's source now carry ``ac 1``.

Legs stuck at VCM after a direct change
---------------------------------------

At ff_1v98_85 the whole-macro ``sim`` bench gave a half-scale output (LSB
4.68 mV), and the transfer check refused a pattern error. After the 0 to 255
update both flops of each leg read 0, so every leg sat at VCM. The second-cut
switch formed UP xor DN with a four-transistor pass gate that joined the UP and
DN nets through two pfets while both were low, one of them gated by UP. When
the down flop fell and the up flop rose in the same update, the down flop held
the up net low through that path, which kept the path on. The XOR is now a
transmission-gate pair selected by UP, passing DN or its inverse, so neither
input net drives the other (34 transistors). ``sim`` at ff_1v98_85 then reads
0.167 LSB and the ``switch`` bench is unchanged (0.039% of 2R, 1.96 ns least
non-overlap).

VCM buffer
----------

The first cut (128 devices, 60 repeated follower units) met 45 degrees at
tt_1v80_27 and ss_1v62_m40 but read 43.1 degrees and a VCM offset of -35.7 mV
at ff_1v98_85, and started in 51.4 us with the supply first. The second cut
has 11 transistors, 6 resistors and one capacitor. Its failures on the way:

- Ratios set by finger count were wrong in plain ngspice runs, which bin an
  nf > 1 device on its total width unless ``ngbehavior`` includes ``a`` (the
  sign-off runs set it). Every ratioed device now uses 7 um fingers, the
  widest bin, so the ratio holds either way.
- The margin was only 15 to 22 degrees. The ladder core at the park state puts
  about 47 pF on VCM, not the 1 to 5 pF of the plan: every leg's VCM gate is
  on, and behind it sit the wide VCM gates and the trim cells' gates (wide so
  that four in series stay under 500 Ohm of drift). The follower current was
  raised to 0.76 uA and the compensation capacitor to 16 pF (90 x 90 um MIM).
- At ss_1v62_m40 and code 64 the shunt device carried 3 nA and the loop was
  dead: the ladders drew 42 nA from VCM and the shunt's quiescent current, the
  difference of two mirrors that spread with drain voltage, was only 40 nA. A
  cascode on the pfet mirror's feed, L = 16 um sinks and a larger source
  current fixed it.
- Start-up took 107 us after the pfet mirror moved to L = 16 um (30 pF of gate
  capacitance on its bias node); L = 2 um brings it back. With the
  references first VCM overshot to 1.46 V and came down slowly until the shunt
  was shortened to L = 6 um.
- The replica's 64 nA through the divider's 1 MOhm would pull VCM 64 mV low; the
  upper half of the divider is drawn about 4% short to cancel it.

``vcm_loop`` then reads 73.3, 78.5 and 70.0 degrees and -1.0, +9.7 and -9.4 mV
at tt_1v80_27, ss_1v62_m40 and ff_1v98_85 (schematic). The supply current is
1.07 uA at tt_1v80_27 and 1.29 uA at ff_1v98_85, over the plan's 1.2 uA,
which is stated at the typical corner.

Test-die goals that never ran
-----------------------------

The trim test dice were first judged by ``[[goal]]`` entries on the
``trim_dice`` bench's figures. In the first full sign-off run the goals failed
with "this run measured no figure", because goals only see the figures of
rows, and a bench that no row uses is not run. The dice are now four rows of
the project's own configuration (planted error at least 0.3 LSB before trim,
at most 0.5 LSB after), met at every corner.

Recoder bench and flow
----------------------

Failures met while wiring the recoder into sign-off (``recoder`` and ``flow``
benches, ``make recoder-flow``):

- The testbench did not compile in Icarus, because ``matches`` (a local
  variable's name) is a SystemVerilog keyword. It was renamed.
- The ``switch_load`` deck printed no figures ("echo: too many args"): inside
  ``.control`` the supply is a parameter, not a vector, so each ``let``
  failed. The supply is taken from ``v(vdd)[0]``.
- The flow stopped at its final report with STA-0562: this OpenROAD has no
  ``report_worst_slack -corner``, because OpenSTA now calls corners scenes.
  The per-corner report uses ``report_checks -scenes CORNER``.
- The flow's own metrics give one slack merged over both corners (a hold
  slack of 6.06 ns at slow and 6.52 ns at fast read as one 6.06). A hook at
  the final report step (``flow/corner_slack.tcl``) writes each corner's slack
  from the final database with its parasitics loaded, and the ``flow`` bench
  reads that report.
- With the flow's default cell list, delay cells landed on the port buffers;
  they are kept off, as in synthesis, because the port buffers drive the
  switch inputs (setup slack at slow 11.24 to 11.31 ns).

Error and noise model
---------------------

The model bench takes its segments from the operating points that the
linearity bench's die already solves, the switch and trim paths from block
decks fed +-1 uA, and VCM from the buffer fed +-0.1 uA. Failures met:

- The first block deck included the whole extracted core although it uses
  only the leaves; the bench now writes the three leaf subcircuits to a file
  of its own.
- The first bench ran two extra operating points of the core for the
  segments, at both settings, about 2.5 s each. The segments now come from
  model_die's own points, and the block deck runs once where the corner is
  the trim setting. A sample costs about 19 CPU-s at tt_1v80_27.
- Two known answers of the tests were wrong by hand, not in the model: a 1 %
  long leg 1 moves the weights of leg 1 and of the rest, which gives -32 e
  LSB at 63/64 (-0.316 LSB for +1 %), and the ideal ladder's noise is the
  band-limited figure (57.7 uV rms, a pole at 318 kHz), not kT/C of the loads.
- A long run with a made-up switch spread of 20 Ohm stopped on a negative
  resistance (the VCM gate reads 12 to 16 Ohm at the trim setting). A die
  with a non-positive resistance is refused, not clipped.

Model and transistors share each segment's mismatch by construction, so
model_inl_agreement (0.022 LSB worst over 40 seeds at tt_1v80_27, ``make
model`` on the commit that brought it) tests the switch and trim paths, the
trim step, VCM, the references, the equations and the trim, and cannot see an
error in the resistors' mismatch. The trim codes of model and transistors
differ by one step on one leg on 17 of 40 dice, where neighbouring codes cost
almost the same DNL. The same seed 23 read 0.0212 LSB in the timed CI run of
665a890 and 0.0219 LSB in ``make model`` on the same clone; the cause of the
difference was not looked into.

Datasheet plots
---------------

- ``wrdata noise_code$code.txt`` took ``code.txt`` as the variable's name
  and wrote a file named ``noise_code``; the name is now
  ``noise_code{$code}.txt``. The spectrum lies in the plot before the last
  one after ``noise`` (the last holds the integrals), so ``setplot previous``
  comes first.
- The VCM loop's phase came out in thousands of degrees, because the bench's
  vector is already in degrees and the script converted it again.
- A linearity plot of seed 1 showed the two curves on top of each other,
  because seed 1's trim codes all stay at 8. The plot takes the seed with the
  largest DNL before trim.
- signoff tags every figure of the macro's configuration "schematic",
  because the VCM buffer has no layout. The datasheet tags them "schematic
  (core extracted)" where the bench instantiates the extracted core, and
  "model (of the extracted core)" for the benches that solve a network from
  operating points.
- ``make datasheet`` stopped on model_segment_sigma, the first row judged by
  its mean over the seeds: signoff writes such a row as one figure at
  "tt_1v80_27, mean of 40 samples", which the generator read as a corner of
  that name. The generator now takes a row with ``statistic = "mean"`` as one
  figure whose count must match the row's samples, with a test of each case.

Bench figures that signoff refused
----------------------------------

- The first ``dead_supply_forward_bias`` row was "not measured" at
  tt_1v80_27: the startup bench printed the signed bias of the worst junction
  (-0.00064 mV), which signoff takes for a figure without its unit's prefix,
  and a lone upper limit met only by a negative figure fails by signoff's
  rule. A reverse-biased junction has no forward bias, so
  ``dead_forward_bias_mv`` is now the bias clipped at zero, the signed figure
  is printed beside it (``dead_junction_bias_mv``), and the bench lists both
  in ``as_printed``.
- ``make datasheet`` stopped on the recoder's rows: signoff writes their
  netlist as "configured" (a command bench with no netlist of its own), and
  the generator read a deck for every bench. Both are handled, with a test
  of a logic row and of an unknown netlist.

Production trim verdicts
------------------------

- The trim judged a measurement only by code 255 lying above code 0, so it
  trimmed whatever it was given. Three tester files of the design review
  showed it (``tests/cases/trim_segment3_vrefl.csv``,
  ``trim_misread_32.csv``, ``trim_misread_160.csv``): a segment 3 error of
  +0.868 LSB at 95/96 left +0.524 LSB predicted after trim with exit 0, code
  32 read 1 LSB below code 31 gave exit 0 with -1.561 LSB predicted, and code
  160 reading code 96's level gave exit 3 (past the range) where a misread
  was meant. The procedure now refuses, with exit 2 and the code named, a
  reading more than 2 LSB from the straight line through codes 0 and 255 (or
  an end more than 2 LSB from the ideal full scale) and a measured step that
  does not rise, and it rejects a die whose best codes leave more than 0.5
  LSB at any transition (exit 3, the transition named). Run on these files
  before the change, the new tests in ``tests/test_trim.py`` failed (0, 0 and
  3 against 3, 2 and 2).
- The bound of 2 LSB comes from what a die that the trim can still correct
  shows at the 14 codes: 0.68 LSB for a segment 1 leg at the end of the range
  (ideal network in Python), 0.38 LSB for the trim_dice die with both segment
  1 legs 1 % long (its measurement in ``tests/fixtures``, trim_dice bench at
  tt_1v80_27, model of the extracted core), and 0.27 LSB worst INL before trim
  over the 40-seed set (``make mc`` at tt_1v80_27 on commit 91c6c99, model of
  the extracted core). A segment 1 leg past the long end of the
  range makes 63/64 fall, so ``trim_out_of_range`` now holds the leg 5 %
  short (exit 3) and the 5 % long die is ``trim_out_of_range_long`` (exit 2).
- A file with a UTF-8 byte-order mark was refused as a wrong header, a
  Latin-1 or UTF-16 file raised a bare codec message without the file's name,
  and line numbers skipped comment lines. Each encoding now has its own
  message with the file's name, and every line is counted.
- ``make trim`` exited 2 for every failure, because make reports any failed
  recipe as its own status 2, so a rejected die read as a misread. The target
  now runs the procedure through a GNU make plugin
  (``scripts/make_status.c``) whose function ends make with the procedure's
  status; every verdict also prints a last line that names it.
  ``tests/test_make_trim.py`` runs ``make trim`` on every case.

Checks of the network model
---------------------------

- linearity_model_curve and linearity_model_inl ran only dice whose trim
  codes all stayed at 8, so their "after trim" sweeps repeated the "before"
  ones and the trim path in the network was never held to a sweep; mismatch
  was checked only at tt_1v80_27. The ``linearity_check_dice`` bench now
  sweeps the trim_dice test dice after trim (segment 1 at codes 3 and 13), and
  linearity_model_curve_mismatch_corners runs seeds 1 and 2 at ss_1v62_m40
  and ff_1v98_85. signoff refuses a sampled row with fewer than two samples,
  so each outer corner runs two seeds. Run outside CI on commit c0986c7
  (model of the extracted core against its transistor sweeps), the largest
  curve differences were 0.00061 LSB on the test dice and 0.00065 LSB on the
  seeds, both at ff_1v98_85, against the bar of 0.005 LSB.
- model_inl_agreement takes the model's segments from the same die's
  operating points, so a wrong mismatch coefficient in the model could not
  fail it. Each seed's model run now builds the nominal die with the kit's
  mismatch off and judges the spread of its segments (model_segment_sigma)
  and the place of the transistors' worst DNL and INL of 40 in the model's
  worst-of-40 band (four band rows). The first band drew no switch spread,
  but the switch and trim path at code 8 spreads by about 100 Ohm a level
  (42 to 157 Ohm over the 40 seeds), a quarter of a leg's sigma from its
  segments, so each seed's run now simulates eight copies of each path and
  draws that spread. On commit b3c02de (40 seeds at tt_1v80_27) the segments'
  sigma is 0.991 of the model's, and the transistors' worst of 40, 0.116 LSB
  DNL and 0.273 LSB INL before trim, lies inside bands of 0.086 to 0.165 and
  0.269 to 0.298 LSB.

VCM loop at the light loads
---------------------------

With the extracted core the loop's worst phase margin sat at code 0, the
lightest load, with 47.4 degrees at ss_1v62_m40 (CI run of 90b4e76), while
the park state read 64.4 degrees. Code 255, the other light load, was not
among the bench's loads; with it added, the bench read 47.4 degrees at both
codes before the change. Above the RZ-CX zero the loop gain is gm(M1) RZ
gm(M2) times the impedance of VCM, and with only the two terminations on VCM
that shelf stayed 6 to 7 dB above unity from 10 to 80 kHz (design review,
finding D3), so the crossover waited for the light-load VCM pole and the
pole at X.

RZ was halved to 1.0 MOhm (2,123 um of res_high_po) and CX doubled to 10 pF
(MIM, 71 x 71 um), which keeps the zero near 16 kHz and lowers the shelf by
6.4 dB. At code 0, ss_1v62_m40, 1.62 V, the gain above the zero now stays
between 1.3 and 1.8 dB and crosses unity at 97 kHz with 97 degrees of
margin. ``vcm_loop`` now runs code 255 as well (it reads the same as code 0,
as the two ladders' symmetry predicts), and the row
vcm_phase_margin_all_loads holds 60 degrees at every corner with VDD at
1.62 V. The worst load is now the park state at every corner, and codes 0
and 255 read 97.8, 99.3 and 123.8 degrees at ss, tt and ff.
Start-up in the slower order (supply first) went from 46.0 to 35.9 us at
ss_1v62_m40 before the power-down devices were added (``startup``,
schematic buffer, extracted core, commit c087bd1). With them it reads 44.6,
38.9 and 45.9 us at tt, ss and ff. At ff_1v98_85 that is 5.5 us slower than
before the change, because the shunt's bias X, behind the doubled CX, is the
last to settle (VCM is within 20 mV about 29 us after the ramps, X about
46 us after), which leaves 4 us under the 50 us row.

Power-down
----------

PD is a VDD-domain level. In the recoder it gates each leg output with a
NOR after the flops (sky130_fd_sc_hd__nor2b_1), so the register keeps the
code. In the VCM buffer it opens pfet switches at the VREFH ends of the
divider (MPD) and of the bias chain (MPS), and its inverse PDB gates the
three nfets that the buffer already had in series with VDD's paths (MK,
MCS, MS2). In power-down MXH holds X at VSS, MNH holds NB at VSS, MPBH holds
PB at VDD and MVH shorts the replica, so MID, the divider and VG sit at
VREFL. Both pfet switches conduct with their gates at 0 V, so with VDD off
the divider and the bias run as before. Failures met on the way, each from
``signoff sim`` runs with the schematic buffer and the extracted core:

- The first cut fed MXC from the clamp's node behind MCS. With VDD held at
  0 V, MXC no longer held X near 0.4 V, M1 pulled VCM below VREFL, and
  dead_supply_forward_bias failed with 103, 56 and 40 mV on an n+ in the
  VREFL p-well at ss, tt and ff (``startup``). MXC is now fed from BT, the
  bias chain's switched end, which is at VREFH whenever PD is low and near
  VSS in power-down.
- PDB floated with VDD off, because neither device of its inverter is on,
  and MK, whose gate was tied to VDD before, then let VCM lift the source
  legs' drain node Y by 0.092 mV at ff_1v98_85 against the 0.1 mV row
  (0.0044 mV at tt). An nfet gated by the VDD-off detector (MDB) now holds
  PDB at VSS while VDD is off.
- The first ``power_down`` record showed I(VDD) ringing by +-10 uA between
  time points with trapezoidal integration, which buried the nanoamperes in
  power-down. The bench integrates with gear, as the current bench does.
- Gating the recoder's outputs moved the flops off the output nets, so
  Yosys named them after their own nets (``up_held_1`` and so on). The
  startup bench forces leg 1's flops by instance name, and its ``.ic`` lines
  now follow; its forced-pair figure (0.45 uA at tt_1v80_27) shows that the
  forced state held.
- Without MVH the replica's gate VG floated in power-down. When VCM fell,
  M1's gate capacitance pulled VG down to -0.2 V at ss_1v62_m40, below the
  one low-VT threshold that MR can lift it back to from MID, which
  forward-biased the drain of its sink MNR.

The figures below come from the ``power_down`` runs of the clean-clone CI
run of commit 56da1a9 (schematic buffer, extracted core, code 200 held, PD
high from 30 to 330 us). With X held at VSS and VG at VREFL, M1 carries VCM
from 0.9 V down to 0.59, 0.83 and 0.38 V at tt, ss and ff within 50 us of PD
rising, far faster than leakage alone would, and then more and more slowly
as its gate drive falls (0.50, 0.74 and 0.29 V after 300 us). VCM and both
outputs (every leg is parked, and the outputs stay within 0.5 mV of VCM)
then follow the core's leakage. VCM first rises by 20 to 100 mV at PD's edge.
VG falls from about 0.6 V to between 0.23 and 0.30 V within 10 us and then
holds at 0.30 V, and X dips to -0.03 V for a moment when PD falls.

.. list-table:: Power-down current and wake-up (``power_down``, schematic buffer, extracted core, CI run of 56da1a9)
   :header-rows: 1

   * - corner
     - VDD, VREFH, VREFL 250 to 300 us after PD rises
     - total (bench)
     - total 16 to 20 us after PD rises
     - VCM 300 us after PD rises
     - wake-up, VCM back within 20 mV
   * - tt_1v80_27
     - 8.70, 6.52, 1.25 nA
     - 16.5 nA
     - 195 nA
     - 0.499 V
     - 2.79 us, 15.2 us
   * - ss_1v62_m40
     - 3.82, 3.85, 1.08 nA
     - 8.75 nA
     - 205 nA
     - 0.737 V
     - 3.10 us, 27.3 us
   * - ff_1v98_85
     - 24.4, 12.3, 2.05 nA
     - 38.7 nA
     - 157 nA
     - 0.285 V
     - 2.59 us, 13.3 us

The bench's figure is a mean over 250 to 300 us after PD rises, and the
current is higher until VCM and the outputs have settled. Over 2 to 10 us
after PD rises, while M1 pulls VCM down, the supplies deliver up to 1.4 uA
(tt), 0.38 uA (ss) and 3.2 uA (ff) as means over 3 to 5 us, about two thirds
of it from VREFH. The total then falls to the column above over 16 to 20 us,
to 32 to 58 nA over 50 to 100 us, and is still falling slowly when the bench
reads it. PD's 1 ns edges draw peaks of 0.27 to 0.65 mA from VDD on entry
and 0.81 to 1.85 mA on exit, each for a few nanoseconds.

The supply guard stays on in power-down and draws more than half of the
current at tt_1v80_27 and ff_1v98_85. The guard alone (``guard_trip`` in the same CI run, VDD above the trip) draws
5.75 nA from VDD and 3.51 nA from VREFH at tt_1v80_27, 1.45 and 0.86 nA at
ss_1v62_m40, and 14.9 and 9.30 nA at ff_1v98_85, so 9.3, 2.3 and 24.2 nA of
the 16.5, 8.75 and 38.7 nA above. The buffer alone in power-down (a deck
outside the project, 50 pF and 1 MOhm to 0.9 V on VCM in place of the core,
schematic, 350 to 400 us after PD rose) draws 0.007 and 0.006 nA from VDD and
VREFH at tt_1v80_27, and 0.028, 0.010 and 0.005 nA from VDD, VREFH and VREFL
at ff_1v98_85. The recoder alone with PD high (its gate netlist on the kit's
extracted cells, a deck outside the project, 40 to 60 us) draws 0.73 nA at
tt_1v80_27 and 5.84 nA at ff_1v98_85 from VDD. The rest, about 6.5 nA at
tt_1v80_27 and 8.6 nA at ff_1v98_85, is the core's: its switches' off
leakage, their drivers on VDD and the VREFL p-wells.

Long power-downs were run outside CI with the power_down deck's hold
stretched to 20 ms (PD from 30 us to 20.03 ms, schematic buffer, extracted
core before the supply guard went into it, whose VCM after 300 us lay within
2 mV of the run above). At tt_1v80_27 VCM drifts down toward VREFL and reads
0.448, 0.387 and 0.351 V after 1, 5 and 20 ms. At ff_1v98_85 it settles
within 1 ms at 0.260 V, 40 mV below VREFL, where the n+ diffusions on VCM in
the VREFL p-well carry the core's leakage to the substrate. The outputs sit
within 0.3 mV of VCM throughout. After 20 ms the differential output is back
within 0.5 LSB 2.69 us (tt) and 2.65 us (ff) after PD falls, the same as
after 300 us, because the differential output does not depend on VCM and the
legs reconnect at once. VCM itself needs its start-up from wherever it
drifted to, 13 to 27 us.

Supply guard
------------

vl_supply_guard replaces the selector that each switch had of its own, and
one instance sits inside vl_ladder_core. It compares VDD with VREFH through
two pfets on one gate: MD, a diode on VREFH over the nfet diode MB, and MA on
VDD against MF, a mirror leg of 3/2 of the bias. The decision node cmp feeds
an inverter on VREFH (vdd_low) and one on VDD (vdd_ok). vdd_low gates MSD
(VDD to vhigh) and vdd_ok gates MSR (VREFH to vhigh). The same two signals set
the switches' gated driver supplies: MGP and MGN put vdd_gated at VDD or VSS,
and MVP and MVN put vss_gated at VSS or vhigh. No stage has hysteresis or a
latch, so each pair of supply voltages has one operating point. With VREFH at
0 V, vdd_low cannot rise and VDD feeds vhigh. With VDD at 0 V, vdd_ok stays
low and VREFH feeds vhigh through MSR.

The guard alone (``guard_trip``, schematic, VDD ramped at 0.4 mV/us, five
mismatch seeds a corner, commit 16e6ad7) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising trip
     - Falling trip
     - Current
   * - tt_1v80_27
     - 1.482 to 1.489 V
     - 1.464 to 1.471 V
     - 9.3 nA
   * - ss_1v62_m40
     - 1.495 to 1.502 V
     - 1.462 to 1.469 V
     - 2.3 nA
   * - ff_1v98_85
     - 1.466 to 1.472 V
     - 1.454 to 1.460 V
     - 24.2 nA

The first guard had a Schmitt trigger on VREFH and a pair of cross-coupled
NAND gates before the selector; both were taken out for the reason in "Guard
in the core's operating points". The switch lost its own selector and
detector and now has 30 MOS. Its gm and gl drivers run on vdd_gated and its
gh pull-down ends on vss_gated, so every level device is off while the guard
finds VDD low. vl_trim4 keeps its gates on VDD: the architecture puts on vhigh
the gates whose pfets would otherwise join VREFH to a dead VDD, and a trim's
pfets sit in series with a leg that its switch holds open whenever vdd_ok is
low, so no current reaches them, and with VDD up vhigh is VDD anyway.

Failures met:

- Devices of L = 20 um have no operating point at ss_1v62_m40 with every node
  at 0 V (the kit's model gives NaN, a single nfet alone in a deck). The long
  devices are three sections of 15 um in series.
- A bias of a wide pfet diode over two stacked low-VT nfet diodes died at
  ss_1v62_m40 (below 0.2 nA, its current swamped by leakage) and gave trips of
  1.66 to 1.76 V rising there, while it drew 28 nA at ff_1v98_85. A narrow,
  long pfet diode over a narrow, long nfet diode spreads only from 1.0 to
  10.8 nA over the corners, because both sit near moderate inversion.
- The guard's column, first filled to 50 um a band, left diffusions of its
  15 um devices up to 18 um from the taps at the column's edges (22 latch-up
  markers, LU.2 and LU.3, ``signoff run signoff/vl_ladder_core.toml --only
  drc,lvs``). It now holds one long device a band, 19 um wide.
- Drawn as single fingers for the layout, the mirror legs moved the rising
  trip to 1.592 V at ff_1v98_85 (guard alone, 1 mV/us). The falling leg went
  from 1.68 to 1.47 um, which brought the trips to 1.563 and 1.502 V at tt.
- With its first selector (MSD gated by vdd_low, MSR by vdd_ok through one
  inverter) the macro drew a burst from VREFH at every rising trip
  (``supply_sweep`` at tt_1v80_27, extracted core): for some 10 us both
  selector pfets conducted while the slow decision crossed the two gates'
  thresholds. The selector pfets are now driven by two cross-coupled NAND
  gates, so each conducts only once the other's gate is off.
- With the NAND pair, vdd_ok chattered for 150 ns at the rising trip, while
  vhigh floated and sagged from 1.49 to 1.43 V. The decision node moves at a
  few nanoamps, so a plain inverter on it passed every kick. A Schmitt trigger
  on VREFH (MW1 to MW6) takes its place, and vdd_okb, which wakes the
  switches' drivers, is now taken from vdd_ok instead of from the decision
  node, so the drivers wake only after the selector has turned.
- In ``supply_sweep`` the current that VDD delivers during a ramp after the
  trip depended on the time step (15 uA delivered with 0.5 us steps, 1.8 uA
  absorbed with 0.1 us, tt_1v80_27), which no circuit does. The bench's
  figures read the VREFH and VREFL sources only, and read VREFH as 10 us
  averages.
- A 20 us VDD ramp with the references held at 0 V drove up to 42 uA into the
  VREFH source at VDD = 1.34 V (tt_1v80_27), which stopped with the ramp: the
  gates of the pfets on VREFH and of the trims follow the rising supply and
  couple into the VREFH n-well. The supply-first figures are read once VDD is
  up, as the architecture's budget states them.
- On the macro's ramp at 3 mV/us the guard trips late by the time its decision
  node needs to swing: 1.613 V rising and 1.437 V falling at tt_1v80_27
  (``supply_sweep``, extracted core) against 1.554 and 1.508 V on the slow
  ramp of ``guard_trip``. The trip rows therefore run on ``guard_trip``, and
  ``supply_sweep`` prints its own trips beside its currents.
- MA as one 0.42/20 um device (see the next section) is much stronger than
  the three 0.42/15 um sections of MD, more than their W/L ratio of 2.25
  gives: with MF at 7/6 of the bias the trip fell to 1.457 V at tt_1v80_27
  and 1.435 V at ff_1v98_85 (DC sweep of the guard alone). MF went to 3/2 of
  the bias and MB from 1.26 to 0.84 um, which brings the trip back to 1.476
  and 1.462 V with the current unchanged at ff_1v98_85.
- ``guard_trip`` stopped at 3.6 ms, before the falling ramp from 1.98 V had
  reached 1.44 V at ff_1v98_85, so a falling trip below that was never seen
  and the row gave no value. The transient now runs 4.4 ms.
- Between about 1.3 V and its trip, the guard draws more than its 30 nA from
  VDD: MGP (40/0.15 um) has its gate at VREFH, only 0 to 0.2 V above its
  source, and leaks into MGN. At ff_1v98_85 it reads 36 nA at VDD = 1.30 V
  and 309 nA at 1.45 V (DC sweep of the guard alone, commit 16e6ad7). A
  longer MGP or a gate above VREFH would cut it. This is not done yet.
- A code held through a brown-out to 0.8 V does not return: after the dip the
  outputs settle at another code (``supply_sweep``, tt_1v80_27, codes 0 and
  255 both end drawing 3.9 uA from VREFH against 1.25 uA before), while the
  segment 1 flops keep their state. The recoder alone, with the same supply,
  logic drive and dip, keeps code 255 (a scratch deck of vl_recoder at
  tt_1v80_27). The flop that changes and the event that flips it, at the dip
  or at the guard's release, were not found. This stays open.

Guard in the core's operating points
------------------------------------

With the first guard placed in the core (33 MOS a switch, the guard's column
beside the switch row, DRC clean and LVS matched in ``signoff run
signoff/vl_ladder_core.toml``, core_settling met), the benches that solve
operating points of the core failed on the extracted core at tt_1v80_27
(``signoff sim`` on the merged design): model, linearity_check and trim_dice
stopped at an operating point where dynamic gmin, true gmin and source
stepping all failed, vcm_loop found no unity crossing at 1.62 V, and the VCM
shunt ratio read 0.02 to 0.08 against at least 3. The same trim_dice bench
passed without the guard (4 rows met at tt_1v80_27). By hand, ngspice's
transient fallback found the guard in its right state but left VCM at
0.864 V against 0.898 V. The guard holds a Schmitt trigger and a pair of
cross-coupled NAND gates, and the homotopies cross its trip and latch on the
way. Two attempts: the guard's state as a ``.nodeset`` cured the first
failing point but not the fifth of trim_dice's long die, and the buffer's
typical operating point added as a ``.nodeset`` cured that point by hand but
then failed trim_dice again at other points at tt_1v80_27, ss_1v62_m40 and
ff_1v98_85. That guard was taken out of the core.

The guard of "Supply guard" has neither latch nor hysteresis, and it was
placed in the core again with the switch's hold taken from its gated driver
supplies. It still failed at first, on the schematic core at tt_1v80_27: in
``trim_dice`` dynamic gmin stepping stopped near a gmin of 45 nS on 6 of the
12 operating points of a die's settings (a scratch deck of the bench's
points), and the bench refuses a point whose homotopy failed even where true
gmin stepping then finds the right state. The decision node was the cause.
With cmp tied to VDD, or with the guard's outputs replaced by sources, every
point converged. MA was then three 0.42/15 um sections in series. Under gmin
steps of 50 nS and more their inner nodes starve, so cmp sat near 0 V and the
guard, and with it the whole switch row, sat in the VDD-low state. Only below
about 45 nS did cmp rise, and the core turned to its other state on a fold of
the homotopy (the same point solved with gshunt from 0.2 uS down to 10 nS).
MA is now one 0.42/20 um device, which keeps cmp at VDD through every gmin
step. The long stacks of the bias and of MF stay, because when they starve g
falls and MA only gets stronger. The resize that brought the trip back is in
"Supply guard".

A supply ramp run of the guard in the core found the switch's hold
incomplete. With vdd_gated at VSS, the pfets that pull gm and gl up leave
them a threshold above VSS, so gmb fell, the VCM pfet of every parked leg
turned on, and VREFH fed about 5 uA through MSR and the inverter MB1, MB2.
MM5 and ML7, nfets gated by vss_gated, now hold gm and gl at VSS, and the
switch has 32 MOS. A DC sweep of VDD from 0 to 1.98 V with the references up,
one guard and three switches set to VREFH, VCM and VREFL, each into 500 kOhm
to VCM (scratch deck, commit dcf3bc3), reads at most 20 nA from VREFH below
the trip at every corner and 1.20 uA, the held legs' own, above it.

With MA as one device and the hold complete, the 12 operating points of
``trim_dice``'s settings (its four states at trim codes 0, 8 and 15) converge
without a failed homotopy at each corner, at 1.8 V and 27 C and at the
corner's own supply and temperature (scratch deck of the schematic core,
commit dcf3bc3). The benches below ran on the schematic core (``signoff sim
signoff/vigilladder.toml BENCH --corner CORNER --schematic``, without
mismatch unless seeds are named). Every row they hold was met except two of
``supply_sweep``'s, as below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 56

   * - Bench
     - Corner
     - Commit
     - Figures
   * - guard_trip (guard alone, five seeds)
     - all three
     - 16e6ad7
     - as in "Supply guard"
   * - switch
     - tt_1v80_27
     - dcf3bc3
     - level match 0.040% of 2R (0.038% at 1.62 V), VREFH leakage 0.020 nA,
       3.5 nA from VREFH with VDD at 0 V, break-before-make 3.6 to 7.3 ns
   * - switch
     - ss_1v62_m40
     - dcf3bc3
     - level match 0.068% (switch alone 0.037%), leakage 0.019 nA, 0.9 nA
       with VDD at 0 V, break-before-make 3.2 to 12.3 ns
   * - switch
     - ff_1v98_85
     - dcf3bc3
     - level match 0.042% (0.054% at 1.62 V), leakage 2.56 nA at 1.62 V,
       9.4 nA with VDD at 0 V, break-before-make 3.5 to 5.2 ns
   * - trim_dice
     - tt_1v80_27
     - dcf3bc3
     - DNL 0.617 and 0.626 LSB before trim, 0.084 and 0.084 after
   * - trim_dice
     - ss_1v62_m40
     - dcf3bc3
     - DNL 0.640 and 0.602 LSB before trim, 0.077 and 0.077 after
   * - trim_dice
     - ff_1v98_85
     - dcf3bc3
     - DNL 0.614 and 0.629 LSB before trim, 0.094 and 0.094 after
   * - model (rows without seeds)
     - tt_1v80_27
     - 16e6ad7
     - VCM 2.16 mV from the midpoint
   * - linearity_check (rows without seeds)
     - tt_1v80_27
     - 16e6ad7
     - model against full sweeps 0.00022 LSB on the curve, 0.00016 LSB on INL
   * - vcm_loop
     - tt_1v80_27
     - 16e6ad7
     - 67.8 degrees, 67.9 at 1.62 V over every load
   * - vcm_loop
     - ss_1v62_m40
     - dcf3bc3
     - 81.1 degrees over every load
   * - vcm_loop
     - ff_1v98_85
     - dcf3bc3
     - 67.8 degrees, 68.5 at 1.62 V over every load
   * - power_down
     - tt_1v80_27
     - 16e6ad7
     - 15.7 nA in power-down (VDD 8.4, VREFH 6.2, VREFL 1.1 nA), wake 2.7 us
   * - vcm_shunt (two seeds)
     - tt_1v80_27
     - dcf3bc3
     - least shunt current 468 nA, ratio 12.0 to 17.0
   * - startup (scratch copy, see below)
     - tt_1v80_27
     - dcf3bc3
     - VCM settles in 44.1 us (supply first) and 28.2 us (references
       first); 1.23 uA from VREFH with VDD held at 0 V; 0.7 nA into VREFH
       with VDD up and the references at 0 V
   * - supply_sweep (scratch copy, see below)
     - tt_1v80_27
     - dcf3bc3
     - VREFH above the state's own: parked 1.54 uA rising and 0.49 uA
       falling, a code held 3.57 uA rising and 5.13 uA falling (5.24 uA at
       1.62 V), missed against 5 uA; 0.024 uA into VREFH supply first;
       trips 1.500 V rising and 1.451 V falling
   * - supply_sweep (scratch copy)
     - ff_1v98_85
     - dcf3bc3
     - parked 2.65 uA rising and 0.66 uA falling, a code held 5.32 uA rising
       and 5.33 uA falling (5.57 and 5.60 uA at 1.62 V), missed; 0.003 uA
       into VREFH supply first; trips 1.479 V rising and 1.441 V falling

``startup`` cannot run on the schematic as committed: its ``.ic`` names the
flops' nodes of the extracted kit cells, which the kit's SPICE spells with a
trailing ``#``, so ngspice stops on a syntax error. The figures above come
from the deck that signoff wrote, with those two lines spelled for the kit's
SPICE, run by ngspice in the same folder and read with the functions of
``vigilladder.bench_startup``. Its junction record lists the extracted core's
trim nets, so the forward-bias figure was not made. ``supply_sweep`` is not
in this branch. It ran from the bench as it stands on its own branch, copied
with its rows beside this branch's design into a scratch folder.

With a code held the supply ramp misses at the trips, at 1.49 to 1.50 V
rising and 1.45 to 1.46 V falling, where the bench reports its largest
excess. The falling trip at tt_1v80_27 was traced. At the trip MVP joins vss_gated, which sat at VSS with the
pull-down stacks of 18 switches on it, to vhigh, and vhigh falls from 1.45 to
about 1.0 V for half a microsecond. The weak MSR (1/1) then recharges both
from VREFH at 40 to 80 uA for about a microsecond, some 50 pC, which is the
5 uA of the 10 us mean. In the microseconds before the trip the record also
holds brief pulses of 50 to 220 uA from VREFH with vhigh dipping to 1.27 V.
The held code was lost in the same run (152 LSB off after the brown-out), so
these are likely the register's flops changing state near the trip, which
was not traced further. Neither is fixed, and the supply ramp rows stay
open.

Not run on this guard: linearity, noise, current, sim and the model's seeded
rows; any bench on the extracted core, which has no drawing of this guard
yet; the crossings; ``guard_trip`` over more than five seeds; supply_sweep at
ss_1v62_m40.

Crossings of the buffer and the guard
-------------------------------------

After the VCM buffer's compensation and power-down changes, and with the
supply guard built, each of the two blocks' shortest benches ran once at the
seven crossings of the operating range (``signoff sim
signoff/crossings/crossings.toml vcm_loop`` and ``guard_trip --samples 5``,
one crossing at a time, outside CI, on commit 3e8c076; the buffer with the
extracted core attached, the guard alone on its schematic). Every row met.
The thinnest VCM loop margin is 64.0 degrees at fs_1v80_27 against 60, and
the guard's trips lie between 1.547 and 1.573 V rising and 1.492 and 1.520 V
falling, with its current at most 24.4 nA at ff_1v98_85_rhigh. The table is
the output of ``scripts/crossings_table.py`` over those runs.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 34 20

   * - Crossing
     - Bench
     - Row
     - Figure
     - Status
   * - ff_1v62_85
     - guard_trip
     - guard_trip_rising
     - 1.57301 V (at most 1.6) at ff_1v62_85 sample 1; 5 values from 1.5662 to 1.573
     - met on the schematic
   * - ff_1v62_85
     - guard_trip
     - guard_trip_falling
     - 1.5136 V (at least 1.4) at ff_1v62_85 sample 4; 5 values from 1.5136 to 1.5199
     - met on the schematic
   * - ff_1v62_85
     - guard_trip
     - guard_current
     - 24.2413 nA (at most 30) at ff_1v62_85
     - met on the schematic
   * - ff_1v98_85_rhigh
     - guard_trip
     - guard_trip_rising
     - 1.57278 V (at most 1.6) at ff_1v98_85_rhigh sample 1; 5 values from 1.5664 to 1.5728
     - met on the schematic
   * - ff_1v98_85_rhigh
     - guard_trip
     - guard_trip_falling
     - 1.51341 V (at least 1.4) at ff_1v98_85_rhigh sample 4; 5 values from 1.5134 to 1.5199
     - met on the schematic
   * - ff_1v98_85_rhigh
     - guard_trip
     - guard_current
     - 24.3574 nA (at most 30) at ff_1v98_85_rhigh
     - met on the schematic
   * - fs_1v80_27
     - guard_trip
     - guard_trip_rising
     - 1.55519 V (at most 1.6) at fs_1v80_27 sample 1; 5 values from 1.5496 to 1.5552
     - met on the schematic
   * - fs_1v80_27
     - guard_trip
     - guard_trip_falling
     - 1.5082 V (at least 1.4) at fs_1v80_27 sample 4; 5 values from 1.5082 to 1.514
     - met on the schematic
   * - fs_1v80_27
     - guard_trip
     - guard_current
     - 11.1037 nA (at most 30) at fs_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - guard_trip
     - guard_trip_rising
     - 1.55998 V (at most 1.6) at sf_1v80_27 sample 1; 5 values from 1.5544 to 1.56
     - met on the schematic
   * - sf_1v80_27
     - guard_trip
     - guard_trip_falling
     - 1.50239 V (at least 1.4) at sf_1v80_27 sample 4; 5 values from 1.5024 to 1.5076
     - met on the schematic
   * - sf_1v80_27
     - guard_trip
     - guard_current
     - 7.93398 nA (at most 30) at sf_1v80_27
     - met on the schematic
   * - ss_1v62_85_rhigh
     - guard_trip
     - guard_trip_rising
     - 1.56718 V (at most 1.6) at ss_1v62_85_rhigh sample 1; 5 values from 1.5604 to 1.5672
     - met on the schematic
   * - ss_1v62_85_rhigh
     - guard_trip
     - guard_trip_falling
     - 1.5136 V (at least 1.4) at ss_1v62_85_rhigh sample 4; 5 values from 1.5136 to 1.5204
     - met on the schematic
   * - ss_1v62_85_rhigh
     - guard_trip
     - guard_current
     - 15.1774 nA (at most 30) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_m40_rlow
     - guard_trip
     - guard_trip_rising
     - 1.55082 V (at most 1.6) at ss_1v62_m40_rlow sample 1; 5 values from 1.5468 to 1.5508
     - met on the schematic
   * - ss_1v62_m40_rlow
     - guard_trip
     - guard_trip_falling
     - 1.49151 V (at least 1.4) at ss_1v62_m40_rlow sample 4; 5 values from 1.4915 to 1.4962
     - met on the schematic
   * - ss_1v62_m40_rlow
     - guard_trip
     - guard_current
     - 2.38461 nA (at most 30) at ss_1v62_m40_rlow
     - met on the schematic
   * - tt_1v62_85
     - guard_trip
     - guard_trip_rising
     - 1.56958 V (at most 1.6) at tt_1v62_85 sample 1; 5 values from 1.5632 to 1.5696
     - met on the schematic
   * - tt_1v62_85
     - guard_trip
     - guard_trip_falling
     - 1.5138 V (at least 1.4) at tt_1v62_85 sample 4; 5 values from 1.5138 to 1.52
     - met on the schematic
   * - tt_1v62_85
     - guard_trip
     - guard_current
     - 19.2802 nA (at most 30) at tt_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - vcm_loop
     - vcm_phase_margin
     - 67.827 deg (at least 45) at ff_1v62_85
     - met on the schematic
   * - ff_1v62_85
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 67.827 deg (at least 45) at ff_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v62_85
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 67.827 deg (at least 60) at ff_1v62_85 vdd=1.62
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_loop
     - vcm_phase_margin
     - 77.3623 deg (at least 45) at ff_1v98_85_rhigh
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 78.063 deg (at least 45) at ff_1v98_85_rhigh vdd=1.62
     - met on the schematic
   * - ff_1v98_85_rhigh
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 78.063 deg (at least 60) at ff_1v98_85_rhigh vdd=1.62
     - met on the schematic
   * - fs_1v80_27
     - vcm_loop
     - vcm_phase_margin
     - 63.9076 deg (at least 45) at fs_1v80_27
     - met on the schematic
   * - fs_1v80_27
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 64.0204 deg (at least 45) at fs_1v80_27 vdd=1.62
     - met on the schematic
   * - fs_1v80_27
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 64.0204 deg (at least 60) at fs_1v80_27 vdd=1.62
     - met on the schematic
   * - sf_1v80_27
     - vcm_loop
     - vcm_phase_margin
     - 74.3702 deg (at least 45) at sf_1v80_27
     - met on the schematic
   * - sf_1v80_27
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 74.4428 deg (at least 45) at sf_1v80_27 vdd=1.62
     - met on the schematic
   * - sf_1v80_27
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 74.4428 deg (at least 60) at sf_1v80_27 vdd=1.62
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_loop
     - vcm_phase_margin
     - 71.6316 deg (at least 45) at ss_1v62_85_rhigh
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 71.6316 deg (at least 45) at ss_1v62_85_rhigh vdd=1.62
     - met on the schematic
   * - ss_1v62_85_rhigh
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 71.6316 deg (at least 60) at ss_1v62_85_rhigh vdd=1.62
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_loop
     - vcm_phase_margin
     - 72.988 deg (at least 45) at ss_1v62_m40_rlow
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 72.988 deg (at least 45) at ss_1v62_m40_rlow vdd=1.62
     - met on the schematic
   * - ss_1v62_m40_rlow
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 72.988 deg (at least 60) at ss_1v62_m40_rlow vdd=1.62
     - met on the schematic
   * - tt_1v62_85
     - vcm_loop
     - vcm_phase_margin
     - 69.0115 deg (at least 45) at tt_1v62_85
     - met on the schematic
   * - tt_1v62_85
     - vcm_loop
     - vcm_phase_margin_low_supply
     - 69.0115 deg (at least 45) at tt_1v62_85 vdd=1.62
     - met on the schematic
   * - tt_1v62_85
     - vcm_loop
     - vcm_phase_margin_all_loads
     - 69.0115 deg (at least 60) at tt_1v62_85 vdd=1.62
     - met on the schematic

Antenna check of the core
-------------------------

The kit's antenna rules in Magic (``extract all`` then ``antennacheck`` on
the core's GDS, run by hand) analysed 100 gates of the drawn core and
reported no violation. A planted case, a 2 mm metal3 finger painted at the
UP1 label of a copy of the GDS, was not reported either, and neither was a
long poly strip on a lone nfet gate in a scratch cell (0 gates analysed
there). Whether the finger reached the UP1 track was not checked, so the
check is not shown to fail, and it stays out of ``make test`` and open in
``signoff/pending``.

Supply ramps on the whole macro
-------------------------------

``supply_sweep`` runs three transients of the whole macro. In the first two,
VDD rises at 2 mV/us from 0 to 1.98 V with the references up and RESET_N
low, code 0 (then 255) is loaded at the top, and VDD falls to the corner's
supply, dips to 0.8 V and returns, and falls to 0 V with the code held. In
the third, VDD rises in 20 us with the references at 0 V, the references
rise at 5 mV/us, and VDD falls to 0 V parked. The post script takes 10 us
means of the current that VREFH delivers on every ramp and subtracts the
state's own current, taken over 20 us at a steady supply before the ramp. A
held code is judged only where the output showed it within 2 LSB before the
brown-out, and the fall to 0 V after the brown-out is judged against that
code's own current whatever state the register returned in. The guard's trips are read where vdd_ok crosses half of VDD on
the ramps with the references up. Figures of ``signoff sim`` runs with the
deck's 20 us maximum step:

.. list-table::
   :header-rows: 1

   * - Figure
     - Core as committed, extracted, tt_1v80_27
     - Guard in the core, schematic, tt_1v80_27
     - Guard in the core, schematic, ff_1v98_85
   * - parked, VDD rising
     - 41.6 uA at 0.61 V
     - 1.44 uA
     - 2.63 uA
   * - parked, VDD falling
     - 90.6 uA at 0.41 V
     - 5.39 uA at 1.20 V
     - 9.90 uA at 1.36 V
   * - codes 0 and 255 held, VDD rising
     - 48.8 uA at 0.92 V
     - 2.83 uA
     - 3.92 uA
   * - codes 0 and 255 held, VDD falling
     - 82.5 uA at 0.45 V
     - 4.27 uA
     - 9.40 uA
   * - from VDD into VREFH and VREFL, supply first
     - 0.0015 and 0 uA
     - 0.0033 and 0 uA
     - 0.0033 and 0.0030 uA
   * - guard trips, rising and falling
     - no guard
     - 1.500 and 1.453 V
     - 1.480 and 1.442 V
   * - code after the brown-out
     - both codes return
     - code 255 lost
     - both codes lost

The guard columns take the guard and switch of the guard's first two commits
(the guard without a latch, MA as one 20 um device), placed in the core by
the generated core netlist, none of which is on this branch. Its first
commit, with MA in three sections, read 5.31 and 5.61 uA parked and held
falling at tt_1v80_27 and 9.84 and 9.32 uA at ff_1v98_85, with trips of
1.548 and 1.478 V at tt_1v80_27.

The core as committed (the switches' own selectors) delivers more than 5 uA
above the park current from VDD = 0.59 to 0.85 V on the way up, peaking at
66 uA at 0.60 V, and from 1.13 V down to 0.39 V on the way down, peaking at
93 uA at 0.41 V. With a code held the excess spans 0.80 to 1.13 V in the
brown-out both ways. The 20 us rise of VDD with the references at 0 V drives
up to 13.5 uA into VREFH while VDD moves, which stops with the ramp.

With the guard placed in the core the selector's currents are gone, but the
hold is not held. Once vdd_ok falls, MGN pulls vdd_gated to VSS, and the gm
of every switch at the VCM level is left floating (segment 3's read 0.34 to
0.88 V parked at tt_1v80_27), because its pull-ups MM1 and MM2 are pfets that
discharge it only to a threshold and its pull-downs MM3 and MM4 are off at
that level. The inverter MB1, MB2 on vhigh then conducts, with gmb at 0.1 to
0.2 V, so VREFH feeds about 5 uA through the weak selector MSR into VSS
(5.84 uA from VREFH at VDD = 1.20 V against 0.28 uA into VREFL and 0.05 uA
from VDD, tt_1v80_27), and vhigh sits 0.15 V below VREFH at tt_1v80_27 and
0.29 V below it at ff_1v98_85. gmb near 0 V also leaves the VCM pfet of every
such leg on. gm needs a pull-down that conducts while vdd_ok is low (an nfet
to VSS gated by the guard's vdd_low would do). That is the switch's and the
guard's to fix, and the rows stay open until then.

At ff_1v98_85 with VDD at 1.62 V the guard placed in the core reads 2.63,
9.89, 7.90 and 10.2 uA (parked rising and falling, held rising and falling)
and trips at 1.480 and 1.440 V (``signoff sim ... --at vdd=1.62``,
schematic).

The planted fault ``guard_selector_from_vdd`` gates MSR by VDD. On the return
from the brown-out at ff_1v98_85 vhigh then sits 0.55 V below VREFH from
VDD = 0.9 to 1.5 V, and supply_ramp_held_rising reads 13.2 uA against 3.92
uA without the fault (schematic, the guard's second commit on a copy). At
tt_1v80_27 the same row reads 4.96 uA against 2.83 uA, under its bound, so
the fault is caught at the fast corner only. The patch changes the guard's
schematic, so it reaches the row only where the core is simulated from its
schematic. Once the guard is drawn in the core and the benches take the
extracted core, the same slip must also be planted in the core's layout
script for the fault to bite.

The VREFH pin dips by up to 120 mV for about 0.2 us at the code load and at
each trip, when 10 to 13 pC leave VREFH through its 1 kOhm, so the trip
reader takes the median of the pin over a ramp to tell whether the
references are up. In the 20 us rise of the supply-first run, vhigh lags VDD
by up to 0.5 V while VREFH is at 0 V, and MSD's source junction in its vhigh
well is forward-biased for that time.

The code lost in the brown-out is the simulator's, as far as these runs
show, not the recoder's register or reset path. The register changes state
inside one time step that follows a rejected step at a guard trip (every flop
at once in 0.3 ns at one rising trip, with UPDATE low, RESET_N at VDD and no
code pin moving), and whether it changes depends on the step and on the
integration method:

- A scratch copy of the deck, started at 1.98 V with the register cleared
  and VDD lowered to 1.4 V across the falling trip, flipped two flops with
  the deck's 20 us maximum step and none with 0.5 us (schematic, the guard's
  first commit).
- The whole bench with a 5 us maximum step lost code 0 at the rising trip
  instead of the falling one (same core).
- On the extracted core without the guard, gear brought both codes back
  exactly, while trapezoidal integration lost both (code 0 came back at
  -0.594 V, code 255 at 0.743 V), read the currents 10 to 25 % apart (held
  falling 90.8 against 82.5 uA) and took 445 CPU-s against 382, so the deck
  keeps gear.

With UPDATE's edges at 10 ns the kit's schematic cells (``--schematic``,
without junction areas) also failed to load the code, the outputs rising
with UPDATE and falling with it, so the deck's edges are 100 ns. The
extracted core with the guard, where the earlier record saw the code change,
was not run here, because it has no drawing yet. The brown-out figure
(brownout_error_lsb) is printed and judged by no row.

CPU time for the three runs of one corner, ``/usr/bin/time`` over ``signoff
sim`` on a machine shared with other simulations, is about 300 s at
tt_1v80_27 on the extracted core without the guard (382 s with signoff's
extraction of the core), and 261 s at tt_1v80_27 and 341 s at ff_1v98_85 on
the schematic with the guard, against the 3 minutes aimed at. The ramps
themselves are cheap at the 20 us maximum step. The time goes to the events
(the low-VDD logic region, the code load and the guard's trips), each of
which costs 100 to 200 time points of 0.1 to 0.3 s. Ramps at 1 mV/us cost
about the same, and a 5 us maximum step doubled the time.

Supply ramps on the extracted core with the guard
-------------------------------------------------

With the guard drawn in the core, ``supply_sweep`` ran on the extracted core
(``signoff sim signoff/vigilladder.toml supply_sweep --corner tt_1v80_27``
on the merged design before commit d6ad151, the same circuit). With the
deck's 20 us maximum step the parked ramps read 1.64 uA rising and 0.49 uA
falling above the park current, and the held ramps 1.80 uA rising and
5.14 uA falling, with code 0 and code 255 both lost through the dip (237 LSB
away afterwards). The waveforms show where: at VDD = 1.45 V on the falling
ramp, while vdd_ok was still high and before the guard tripped at 1.42 V,
UP8 and DN8 of the recoder changed places within one time step (at
ff_1v98_85 they changed again 9 us later), with UPDATE low and RESET_N at
VDD. The same deck with a 1 us maximum step on the two held runs kept UP1,
DN1, UP8 and DN8 through the dip and read 4.60 uA rising and 4.04 uA falling
held, so the held runs now use 1 us. The 20 us figures were not the
circuit's, and the current rows moved by up to 3 uA with them. The output
still came back 42 LSB away from the held code at tt_1v80_27 (-0.795 V
against -1.193 V for code 0, 0.925 V against 1.193 V for code 255), and the
other bits were not saved in that run, so the cause stands open
(brownout_code in ``signoff/pending``); the deck now saves every UP and DN
input of the core.

The held falling ramp draws its largest excess at the guard's falling trip.
Between vdd_low rising and vdd_ok falling both selector pfets are off, as
the break-before-make asks, and vhigh sags to about 1.0 V while the switches'
gates on it are lifted; MSR then recharges it from VREFH, about 50 pC, which
a 10 us mean reads as 4 to 5 uA.

The planted fault ``guard_selector_from_vdd`` now changes MSR's gate to VDD
in both the guard's schematic and the core's layout script, so LVS still
matches and the extracted core carries the slip. With 20 us steps at
tt_1v80_27 it read 6.78 uA held rising and 13.4 uA held falling, against
1.80 and 5.14 uA without it (scratch copy with the patch applied), and the
[[fault]] entry names supply_ramp_held_falling.

In the same bench at ss_1v62_m40 and ff_1v98_85 (1 us steps), the first
run did not load code 0: after RESET_N rose and UPDATE pulsed, the recoder's
UP and DN outputs stayed parked at ss_1v62_m40 (0.000 V differential) and
the output settled at -0.892 V at ff_1v98_85, while the second run loaded
code 255 at both corners and the sim bench loads every code at every corner.
The post script gives a held figure only for a code that the output shows
within 2 LSB, and both codes are needed, so the held rows have no figure at
those corners. The cause was not found. At ss_1v62_m40 the guard in the core
also trips falling at 1.363 V, under the 1.40 V of Q2, against 1.462 to
1.469 V for the guard alone there; the gated supplies carry the switches'
drivers, and the guard was sized alone. Both stand open in
``signoff/pending``.

In the clean-clone run of commit d6ad151 the ladder bench ran into its
40-minute time-out after about 209 of its 256 points: with the guard in the
core and in the binary pair, every cold operating point of that DC sweep
fell back to dynamic gmin stepping, against 48 of 256 points before, so the
bench took about 43 CPU-minutes against 11. Its time-out is 90 minutes. A
.nodeset on the guard's rails might let Newton start near the solution; it
was not tried.

The same run's sim bench read a pattern error of 0.556 LSB at ff_1v98_85
(code 159; 0.500 at code 128 and 0.489 at code 31), against 0.167 LSB before
the guard and the redraw; tt_1v80_27 and ss_1v62_m40 read 0.150 and 0.137
LSB, and ff_1v98_85 with VDD at 1.62 V 0.165 LSB (``signoff sim ... sim
--corner ff_1v98_85 --at vdd=1.62`` on the same design). The row's limit at
the corners is 1 LSB. It is not settling: code 128 reads 4.67 mV after code
64 and 0.00 mV after code 127, each flat over the last 80 % of its 10 us
hold, so some node keeps a state that depends on the previous code at fast,
85 C and 1.98 V. The schematic core reads 0.166 LSB in the same bench
(``--schematic``, ff_1v98_85), so the state lies in the drawn core. The cause
was not found.

Register states lost in the transient benches
---------------------------------------------

The held code that did not load, the brown-out code that came back 42 LSB
off and the sim bench's output that depended on the previous code at
ff_1v98_85 were the simulator's, not the circuit's. Read from the waveforms
of the flops' inner nodes (scratch copies of CI's supply_sweep and sim decks
of commit b497aa2, extracted core):

- At ss_1v62_m40 one time step of a few nanoseconds crossed UPDATE's rising
  edge, and the master latch of every DN flop took the state opposite to its
  D input. The truncation error counts a node's charge only above chgtol,
  10 fC by default, and a flop's inner nodes hold a few fF, so nothing cut
  the step. With ``chgtol=1e-16`` the deck loads code 0 at ss_1v62_m40.
- On the falling ramp at ff_1v98_85, with the clock static, one step cut to
  11 ns settled with seven slave latches in the other state and an inner
  node at -1.7 V, a state that no current in the circuit can reach. A
  200 ns step limit and itl4 = 50 did not prevent it; ``reltol=1e-4`` did,
  at 24 % more time points. A 20 us step limit with the tighter tolerance
  still lost two bits, so the held runs keep 1 us.
- The sim bench at ff_1v98_85 and 1.98 V read a pattern error of 0.166 LSB
  with ``chgtol=1e-16`` against 0.556 LSB without it (transfer error 0.43
  against 0.70 LSB), the schematic core's figure; the decks with the
  recoder (sim, current, startup, power_down, supply_sweep) now count the
  small charges.

With both tolerances, ``signoff sim signoff/vigilladder.toml supply_sweep``
on the extracted core read at tt_1v80_27 0.098 uA held rising and 0.396 uA
held falling (4.60 and 4.04 before), a brown-out error under 1e-7 LSB and
trips of 1.515 and 1.422 V; at ss_1v62_m40 0.054 and 0.502 uA; at
ff_1v98_85 2.51 and 2.68 uA, and 0.90 and 1.44 uA with VDD at 1.62 V. The
excess at the guard's falling trip at ff_1v98_85 is about 8 pC (a 10 us mean
of 2.49 uA with the code's own current in it); the 50 pC read before came
with the flipped latches. One loss remains: at ff_1v98_85 and 1.98 V the
code-0 run changes seven outputs at VDD = 1.48 V on the return from the dip,
at the guard's rising trip (brown-out error 56 LSB); it stands open as
brownout_code in ``signoff/pending``.

The planted fault guard_selector_from_vdd (MSR gated by VDD) raised the
held falling ramp from 5.14 to 13.4 uA with the old tolerances, but most of
that came with the flipped latches: with the new ones ``signoff run ...
--only faults`` read 3.27 uA held falling and 2.61 uA held rising at
tt_1v80_27 with the fault, against 0.40 and 0.10 uA without it, inside the
5 uA rows, so supply_ramp_held_falling no longer catches it. What the slip
breaks is the rail: below the trip MSR's gate sits at VDD instead of 0 V,
so at VDD = 0.92 V it conducts weakly and vhigh sags 359 mV under VREFH (a
10 us mean), where the pfets on VREFH begin to leak. The bench now prints
that deficit, and the row supply_ramp_vhigh_deficit holds it to 100 mV; the
extracted core reads 14.2 mV at tt_1v80_27 (10.5 to 15.8 mV on three
seeds), 21.2 mV at ss_1v62_m40 and 26.1 mV at ff_1v98_85, each at the
guard's falling trip (records of the runs above, read with the new post
script). The fault's entry names a copy of that row held at tt_1v80_27
alone (supply_ramp_vhigh_deficit_typical): signoff reruns a fault's row at
each of the row's corners one after another, and with the full row the
guard fault took about 40 minutes of the clean-clone CI run of 4676249.

Guard trip on the falling ramp at the slow corner
-------------------------------------------------

At ss_1v62_m40 the parked core trips at 1.482 V in a DC sweep of VDD, the
extracted core and the schematic core alike (scratch decks of the core
alone). On the 2 mV/us ramp the schematic core trips at 1.431 V and the
extracted core at 1.366 V: cmp crosses 0.75 V at 1.442 and 1.393 V. cmp
moves on the difference of MA's and MF's currents, about 1 nA in all at
this corner, and carries 33 fF of wiring in the drawn core against the
gates of MC1 and MC2 alone in the schematic, so the lag grows with the
drawn capacitance. Attempts, each on the extracted netlist with the device
edited and the drawn parasitics kept (not drawn):

1. MC1 and MC2 at 0.42/0.15 um instead of 0.42/2 um: 1.394 V.
2. MC1 at 1/0.15 um and MC2 at 0.42/0.15 um, inverter threshold higher:
   1.398 V.
3. MA at 26 um long, to raise the DC trip: the kit's pfet model has no bin
   for it and the deck stops.
4. Attempt 2 with MA made of two 20 um devices in series, a weaker pull-up
   that raises the DC trip: 1.411 V falling, and 1.589 V rising on the same
   deck ramped up from 1.12 V, 11 mV under the rising limit.

Attempt 4 meets both limits at this corner on the edited netlist, with
little margin on the rising side: the window between the trips is the lag
of cmp on both ramps, so less wiring on cmp is what widens the margin. It
needs a second MA in the guard's column on a VDD well and shorter MC
devices in the layout, and it is not drawn. The row stays in
``signoff/pending`` with 1.363 V.

Shorter runs of the operating-point benches
-------------------------------------------

With the guard, almost every point of the ladder bench's DC sweep needed
gmin stepping. On 16 codes of CI's deck at tt_1v80_27 (commit b497aa2):
SPARSE 112 s; KLU with 1 TOhm from each node to ground 56 s, all points
converged; KLU alone took one point into source stepping and a transient
operating point; itl2 = 400 was slower. The shunt moves the reference
current by 0.04 to 0.09 % (about 0.7 nA), so the ladder bench now runs
KLU with ``rshunt=1e12``. The linearity decks keep no shunt, because it
moved the output by 5 uV; a ``.nodeset`` of the guard's four rails (vdd_ok,
vhigh and vdd_gated at VDD, vss_gated at 0) cut six cold operating points
from 11.1 to 7.3 s of analysis with the outputs unchanged to 1e-10 V.

The clean-clone CI run of commit 4676249 (8 cores) took 7377 s (123 minutes); that of cc9887a, with the current deck below, 6428 s (107 minutes).
From a sampler of ngspice's CPU time per run folder: linearity 32
CPU-minutes (56.5 before the .nodeset), ladder 16 (47 before KLU and the
shunt), linearity_check 96 in nine folders (131), and the current bench 77
against 39, because counting the small charges put many more steps at each
of its 256 UPDATE edges. That one run set the length of the whole CI: it
ran 79 minutes before the planted faults could start. Its figure moved by
under 0.1 % (3.318 against 3.32 uA), so the current deck is back at the
default charge tolerance; the decks in which one misloaded code changes a
figure (sim's pattern error, power_down's held code, supply_sweep's held
codes, startup's park state) keep it.

Power-down read on the same run's waveforms (power_down, ff_1v98_85,
extracted core): with PD high from 30 us, VCM and both outputs drift
together from 0.50 V to 0.29 V at 330 us (towards VREFL through the parked
legs' leakage), the buffer's inner nodes x and nb stay under 0.4 mV and 0.1 uV,
and the supplies settle to 24 nA from VDD, 12 nA from VREFH and 2 nA from
VREFL. PD's 1 ns edges draw 0.65 mA from VDD on entry and 1.85 mA on exit
for a few nanoseconds; on exit VCM first dips to 0.18 V, then the held
code 200 returns within 0.5 LSB in 2.6 us.

Start-up read on the same run's waveforms (startup, ff_1v98_85, extracted
core, 10 us ramps): with the references first, VDD's ramp from 21 to 31 us
draws up to 2.6 uA into VREFH and then 4.0 uA out of it as 2 us means, with
a 228 uA spike of about 0.1 us at 30.2 us, when the guard trips with VDD at
1.82 V on that ramp; VCM overshoots to 1.09 V at the end of the ramp and is
back within 70 mV of the midpoint 10 us later. With the supply first, the
references' ramp draws its largest spike, 118 uA, while VREFH charges the
ladders. In the forced run, UP1 and DN1 both held at VDD, the reference
currents stay flat at 0.55 and 0.32 uA over the 20 us, so no two levels of
that leg conduct together.
