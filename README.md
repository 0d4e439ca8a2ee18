# vigilladder

vigilladder is an 8-bit differential ternary R-2R DAC hard macro on SKY130
(sky130A, 1.8 V devices) for an always-on sensor chip, where it sets the
offset-cancellation level of a bridge front end. Each output is one R-2R ladder
of res_high_po units whose legs switch between VREFH, VCM and VREFL. The code
is recoded into signed digits (each bit taken against the sign bit, as in
"A Ternary R2R DAC design for improved energy efficiency", section Ternary R2R
DAC, equation (1)), so a leg that carries no weight sits at VCM and draws no
current. A half-LSB leg removes the offset that the coding leaves between codes
127 and 128, and the negative ladder receives the mirror of the positive one:

    V(OUTP) - V(OUTN) = (VREFH - VREFL) * (2 * CODE - 255) / 256

With VREFH = 1.5 V and VREFL = 0.3 V one LSB is 9.375 mV and full scale is
+-1.195 V around a common mode of VCM = 0.9 V.

```
 CODE[7:0] ──► ┌────────────┐  UP1..8   ┌──────────────────────────────────┐
 UPDATE ─────► │ vl_recoder │  DN1..8   │ vl_ladder_core                   │
 RESET_N ────► │ (16 flops) │ ────────► │  P ladder: 8 x vl_switch3 + 2R,  │──► OUTP
 PD ─────────► │            │           │   R between nodes, 2R term. @VCM │
               └────────────┘           │  N ladder: mirrored digits       │──► OUTN
 TRIM_T1P/T1N/T2P/T2N[3:0] ───────────► │  vl_trim4 in the 2R legs of      │
                                        │   segments 1 and 2, each ladder  │
 VREFH ──┬─────────────────────────────►│  vl_supply_guard: VDD vs VREFH,  │
 VREFL ──┼──┬──────────────────────────►│   every leg off below its trip   │
         │  │   ┌───────────────┐  VCM  └──────────────────────────────────┘
         └──┴──►│ vl_vcm_buffer │────────────────────────────────────────────► VCM
 PD ───────────►│               │
                └───────────────┘
```

## Results

Every figure below comes from `make test` on a clean clone of commit 56da1a9
on 2026-12-27. Its `signoff run` simulates the ladder core from
its extracted layout (Magic, capacitance only, each transistor's fingers
merged) with the VCM buffer's and the switch cells' schematics around it and
the recoder's gate netlist on the kit's cells extracted from their own
layouts. signoff prints these rows as met "on the schematic", because the VCM
buffer has no layout; the ladder core in them is the extracted one. The core
alone is signed off on its extracted layout by `signoff run
signoff/vl_ladder_core.toml`. The linearity figures are model figures: each
die's resistor network is taken from operating points of its transistors and
solved at every code (design notes, "Linearity sweep time"). Rows of the
project's configuration hold that network within 0.005 LSB of full
transistor sweeps of the same die over all 256 codes, on these dice:

| rows | bench | dice | corners | states swept |
| --- | --- | --- | --- | --- |
| linearity_model_curve, linearity_model_inl | `linearity_check` | no mismatch | all three | before trim, and after trim (every code 8 for this die) |
| linearity_model_curve_mismatch | `linearity_check` | seeds 1 and 2 | tt_1v80_27 | before and after trim |
| linearity_model_curve_mismatch_corners | `linearity_check` | seeds 1 and 2 | ss_1v62_m40, ff_1v98_85 | before and after trim |
| linearity_model_curve_trimmed, linearity_model_inl_trimmed | `linearity_check_dice` | the two trim test dice (both segment 1 legs 1 % long, or 1 % short), no mismatch | ss_1v62_m40, ff_1v98_85 | after trim, segment 1 at codes 3 and 13 |

In that run the largest curve difference was 0.00069 LSB
(ff_1v98_85, seed 2), 0.00062 LSB on the trimmed test dice with their worst
INL within 0.00043 LSB, and 0.00058 LSB without mismatch.

| figure | value | limit | corner | source | run |
| --- | --- | --- | --- | --- | --- |
| pattern error against the endpoint line | 0.150 LSB | 0.5 (typical), 1.0 (corners) | tt_1v80_27 (0.137 to 0.166 over the corners; 0.165 at ff with VDD 1.62 V) | extracted core | `sim` |
| full-scale settling to 0.5 LSB | 3.84 us | 5 us | ss_1v62_m40 (3.10 to 3.84 over the corners) | extracted core | `sim` |
| core alone, full-scale settling | 3.83 us | 5 us | ss_1v62_m40 (3.10 to 3.83 over the corners) | extracted core | `core_step` |
| average current over all 256 codes | 3.32 uA | 8 uA (stretch 5 uA) | tt_1v80_27 | extracted core | `current` |
| ladder current against a binary pair | 28.3 % | 60 % | tt_1v80_27 | extracted core | `ladder` |
| differential output noise, 1 Hz to 1 MHz | 61.0 uV rms | 150 uV rms | ff_1v98_85 (50.0 to 61.0 over the corners) | extracted core | `noise` |
| DNL after trim, 40 seeds | 0.096 LSB | 0.5 LSB | ff_1v98_85, seed 39 | model of the extracted core | `linearity` |
| INL after trim, 40 seeds | 0.295 LSB | 1.0 LSB | ff_1v98_85, seed 27 | model of the extracted core | `linearity` |
| DNL before trim, 40 seeds (stretch) | 0.136 LSB | 0.5 LSB | ff_1v98_85, seed 15 | model of the extracted core | `linearity` |
| Python model against the transistors, worst INL after trim, 40 seeds | 0.017 LSB | 0.15 LSB | tt_1v80_27, seed 10 | model | `model` |
| segment sigma of the 40 seeds against the model's, mean | 1.034 | 0.8 to 1.25 | tt_1v80_27 | model and extracted core | `model` |
| transistors' worst DNL and INL of 40 seeds against the model's 99 % point | 0.783 and 0.944 of it | at most 1 | tt_1v80_27 | model and extracted core | `model` |
| seeds at or above the model's 1 % point, DNL and INL | 20 % and 5 % | at least 2 % | tt_1v80_27 | model and extracted core | `model` |
| VCM from the model bench's buffer against the reference midpoint | 8.70 mV | 20 mV | ff_1v98_85 (2.16 to 8.70 over the corners) | schematic | `model` |
| test dice, segment 1 legs 1 % long or short, DNL after trim | 0.094 LSB (0.60 to 0.64 before) | 0.5 LSB | ff_1v98_85 | model of the extracted core | `trim_dice` |
| switch level mismatch, switch and trim | 0.068 % of 2R | 0.1 % | ss_1v62_m40 (0.038 to 0.068 at 1.62 V over the corners) | schematic | `switch` |
| leakage from VREFH per switch or trim cell | 2.56 nA | 5 nA | ff_1v98_85 at 1.62 V | schematic | `switch` |
| VREFH current into a switch with VDD at 0 V | 0.0094 uA | 5 uA | ff_1v98_85 | schematic | `switch` |
| break-before-make gap | 3.21 to 12.3 ns | 1 to 20 ns | ss_1v62_m40 | schematic | `switch` |
| VCM loop phase margin, worst load | 66.9 deg | 45 deg | tt_1v80_27 (66.9 to 79.9 over the corners) | extracted core | `vcm_loop` |
| the same with VDD at 1.62 V, codes 0 and 255 among the loads | 67.0 deg | 60 deg | tt_1v80_27 (67.0 to 79.9 over the corners) | extracted core | `vcm_loop` |
| VCM shunt current against the ladders' VCM current, 40 seeds | 4.64 | at least 3 | ss_1v62_m40, seed 3 | extracted core | `vcm_shunt` |
| VCM start-up to 20 mV of the midpoint, slower order | 46.2 us | 50 us | ff_1v98_85 (38.8 to 46.2 over the corners) | extracted core | `startup` |
| VREFH current with VDD held at 0 V | 1.40 uA | 5 uA | ff_1v98_85 (1.35 to 1.40 over the corners) | extracted core | `startup` |
| worst forward bias of a VCM-side junction with VDD held at 0 V | 0.0008 mV | 0.1 mV | ff_1v98_85 | extracted core | `startup` |
| current in power-down, VDD, VREFH and VREFL together, 250 to 300 us after PD rises | 16.5 nA | 50 nA (typical), 500 nA (corners) | tt_1v80_27 (8.75 at ss_1v62_m40, 38.7 at ff_1v98_85) | extracted core | `power_down` |
| wake-up from PD falling to the held code within 0.5 LSB | 3.10 us | 60 us | ss_1v62_m40 (2.59 to 3.10 over the corners) | extracted core | `power_down` |
| supply guard alone, rising and falling trip, 5 seeds | 1.502 V rising, 1.454 V falling (worst seeds) | at most 1.60 V rising, at least 1.40 V falling | ss_1v62_m40 rising, ff_1v98_85 falling (1.466 to 1.502 V and 1.454 to 1.471 V over corners and seeds) | schematic | `guard_trip` |
| supply guard alone, current | 24.2 nA | 30 nA | ff_1v98_85 (9.3 tt, 2.3 ss) | schematic | `guard_trip` |
| VREFH current above the park current, VDD ramped 0 to 1.98 V and back | 2.83 uA rising, 0.85 uA falling | 5 uA | ff_1v98_85 rising, ss_1v62_m40 falling (1.32 to 2.83 and 0.52 to 0.85 over the corners) | extracted core | `supply_sweep` |
| the same with a code held through a dip to 0.8 V | 2.51 uA rising, 2.68 uA falling | 5 uA | ff_1v98_85 (0.05 to 2.51 and 0.40 to 2.68 over the corners; 0.90 and 1.44 at ff_1v98_85 with VDD at 1.62 V) | extracted core | `supply_sweep` |
| current from VDD into VREFH and VREFL, supply first | 0.035 uA and 0.003 uA | 5 uA | ff_1v98_85 | extracted core | `supply_sweep` |
| the guard's rail vhigh below VREFH while the switches are held off, 10 us mean | 26.1 mV | 100 mV | ff_1v98_85 (14.2 at tt_1v80_27, 21.2 at ss_1v62_m40, 10.5 to 15.8 over 3 seeds at tt_1v80_27) | extracted core | `supply_sweep` |
| guard's trips in the core, rising and falling | 1.545 V rising, 1.363 V falling | at most 1.60 V rising, at least 1.40 V falling (falling open) | ss_1v62_m40 (1.489 to 1.545 V and 1.363 to 1.425 V over the corners; 1.513 to 1.518 V and 1.420 to 1.425 V over 3 seeds at tt_1v80_27) | extracted core | `supply_sweep` |
| recoder bench failures and reset unknowns, RTL and gate netlist | 0 and 0 | 0 | no corner | RTL and gate netlist | `recoder` |
| recoder layout: route violations, least setup and hold slack | 0, 4.77 ns, 5.92 ns | 0, 0 ns, 0 ns | slow Liberty corner (6.05 and 6.48 ns at fast) | routed layout | `flow` |

The power-down current is read 250 to 300 us after PD rises, and it is
higher until VCM and the outputs have settled: 157 to 205 nA over 16 to
20 us after PD rises, and up to 3.2 uA as a 3 us mean in the first 10 us
(design notes, "Power-down"). The supply guard stays on in power-down, so
its own current (the row "supply guard alone, current") is part of that
figure.

`doc/datasheet.md`, generated from the same runs, gives every row at each
corner with its tag and run. `make model` was not run for it, so its model
section holds no 1,000-dice figures.

The idle current with the sim pattern held is 1.91 to 2.62 uA (`sim` in the
same run, all three corners at both supplies). Over all 256
codes VCM stays within 1.60 mV of the reference midpoint and the ladders draw
at most 12.4 nA from it at tt_1v80_27 (`signoff sim signoff/vigilladder.toml
vcm_codes --corner tt_1v80_27` on the extracted core at commit 1e19e4f, the
same figures as on the earlier layout; no row uses that bench, so CI does not
run it). With the power-down devices the same run reads 2.15 mV and 16.5 nA,
because the divider's VREFH switch lowers the midpoint tap by about 0.5 mV. The crossings of the operating range
(slow at 85 C with high resistance, slow and cold with low resistance, fast
and hot at 1.62 V, typical and hot at 1.62 V, fast with high resistance, sf
and fs) ran outside CI (the commands of `make crossings`); their table is in
the design notes.

`make mc SEEDS=40` prints the 40-seed mismatch set at tt_1v80_27 (model of the
extracted core, run on commit 91c6c99 outside CI): the worst DNL before trim
is 0.116 LSB (seed 16) and after trim 0.086 LSB (seed 18), the worst INL
0.273 LSB (seed 23) before and 0.266 LSB (seed 34) after.

`make datasheet` collects every row of the last `signoff run` of both
configurations, at each corner and with its tag and run, into
`doc/datasheet.md`, and draws its plots into `doc/plots` from the same run
folders: settling at the three corners, linearity before and after trim, the
noise spectrum and the VCM loop gain. It runs no bench, and it stops with the
name of the missing file when a run or one of its records is absent.

![settling](doc/plots/settling.png)
![linearity](doc/plots/linearity.png)

The two plots are drawn by `make datasheet` from the runs above: full-scale
settling at the three corners (`sim`, extracted core) and the transfer error,
DNL and INL before and after trim of the seed with the largest DNL before
trim (`linearity`, tt_1v80_27, model of the extracted core).

`signoff/pending` holds what stays open, each with its reason: the core's
area goal (0.236 mm2 against 0.08 mm2), the guard's falling trip in the
core at the slow corner, the code lost through a brown-out at the fast
corner and 1.98 V, the guard's current just below its trip, the supply ramp bench's
run time, the antenna check of the core and CI's time.

## Blocks

| block | form | file |
| --- | --- | --- |
| vl_switch3 | xschem leaf, drawn by hand | `xschem/vl_switch3.sch` |
| vl_trim4 | xschem leaf, drawn by hand | `xschem/vl_trim4.sch` |
| vl_vcm_buffer | xschem leaf, drawn by hand | `xschem/vl_vcm_buffer.sch` |
| vl_supply_guard | xschem leaf, drawn by hand; one instance in the core, drawn with it | `xschem/vl_supply_guard.sch` |
| vl_ladder_core | SPICE above the leaves, typed out by `scripts/gen_ladder_core.py`; drawn by `layout/vl_ladder_core.tcl` in Magic | `spice/vl_ladder_core.spice` |
| vl_recoder | SystemVerilog, mapped by Yosys onto sky130_fd_sc_hd | `rtl/vl_recoder.sv` |
| vigilladder | SPICE top, hand-written | `spice/vigilladder.spice` |

The recoder's gate netlist is built from source (`synth/`) and simulated on
the kit's transistors, its cells extracted from the kit's own layouts, in
every whole-macro bench. Every bench that uses the ladder core simulates its
extracted layout: `make all` draws the core, signoff's Magic extraction gives
its netlist with the wiring capacitance, and `scripts/merge_fingers.py` joins
the fingers of each transistor into one device, as in the schematic, which
cuts the simulation time by about 2.8 times.

## Layout of the ladder core

![vl_ladder_core](doc/plots/vl_ladder_core_layout.png)

`layout/vl_ladder_core.tcl` draws the core in Magic with the kit's own device
generators (`make layout`, picture by `make layout-png`). Every 250 kOhm unit
is two 265 um segments of res_high_po, and the segments of both ladders lie
in one array, P and N interleaved and mirrored about its centre, with the
trimmed legs nearest the centre and a VSS dummy at each end. The 18 switches
sit in a row under their legs, and the four trims stand in two blocks beside
the array, P on the left and N on the right, with the trimmed legs' own trims
nearest the array. In the row and in each trim block every well strip runs the
block's length and holds the devices whose bulk pin it carries: the VREFL
p-well in a deep n-well, the VREFH n-well, the substrate, the VDD n-well and,
in the row, one vhigh island per column. The supply guard stands in two
columns of the row between the P and N switches, and each trim in two columns
with its res_high_po_5p73 steps between two dummies.

`signoff run signoff/vl_ladder_core.toml` judges the drawn core alone (DRC in
KLayout and Magic, LVS in netgen against the schematics, capacitance
extraction and the locked row core_settling). The core measures 0.236 mm2
(409 x 578 um), about three times the architecture's 0.08 mm2: the switch row
is about 225 um tall, half of it channels between its ten bands, and the
switches' logic is not yet in rows of standard-cell height. This stays open in
`signoff/pending` (design notes, "Drawn ladder core").

## Error and noise model

`vigilladder/model.py` is the Python model of the ladder. Each leg is the sum of its res_high_po segments, the switch's on-resistance at the leg's level (with the trim path at code 8 on the trimmed legs) and (T - 8) trim steps; each series unit is the sum of its two segments. VREFH and VREFL sit behind their 1 kOhm with the VCM buffer's own draw, and VCM is a source behind its output resistance. Nodal analysis of both ladders gives the differential output at every code, and DNL and INL follow before and after the production trim, which is `trim.solve` on the model's outputs at 27 C and 1.8 V. Output noise is each resistor's 4kTR taken through the network to V(OUTP) - V(OUTN) with the 2 pF loads, integrated from 1 Hz to 1 MHz.

The model bench takes every parameter from block simulations at its own corner and seed: the segments from the extracted core's operating points, the switch and trim paths from vl_switch3 and vl_trim4 fed a known current, and VCM from vl_vcm_buffer. It prints the model's worst INL after trim beside that of the linearity bench's die of the same seed, whose network linearity_check holds to full transistor sweeps. The row model_inl_agreement holds their difference under 0.15 LSB over 40 seeds at tt_1v80_27; the largest is 0.022 LSB.

Because the model takes each seed's segments from that seed's own operating points, model_inl_agreement cannot see a wrong mismatch coefficient. In each of the 40 seeds' runs the model bench therefore also builds the nominal die, the same operating points and block decks with the kit's mismatch switched off (MC_MM_SWITCH = 0 in a copy of the run's header), and compares the seed with it in two ways:

| row | figure of each seed | judged over the 40 seeds | limit |
| --- | --- | --- | --- |
| model_segment_sigma | rms of each segment's relative deviation from the nominal die times sqrt(W L), over the model's 2.06 % um | mean | 0.8 to 1.25 |
| model_worst_dnl_band_top, model_worst_inl_band_top | the seed's worst DNL (INL) before trim on the transistors over the 99 % point of the model's worst of 40 dice | every seed | at most 1 |
| model_worst_dnl_band_bottom, model_worst_inl_band_bottom | 1 where the seed's worst DNL (INL) before trim reaches the 1 % point of the model's worst of 40 dice, else 0 | mean | at least 0.02, so at least one seed |

signoff judges each seed's run on its own, so the transistors' worst of 40 is held inside the band by these two forms: every seed under the top, and at least one seed above the bottom. The band comes from 1,000 sets of 40 dice drawn around the nominal die (seed 20260), with the kit's sigma on every segment and, on the switch paths at each level, the spread of eight further copies of the switch alone and of the switch with its trim at code 8 that the seed's own run simulates. Each die's curve is the nominal curve plus the model's first-order change in its leg, unit and switch resistances, within 1e-4 LSB of the full solve. The band rows are meant for the 40 seeds; with fewer the worst of the set falls below the band's bottom.

One run of the model bench over the 40 seeds at tt_1v80_27 outside CI (`signoff sim signoff/vigilladder.toml model --corner tt_1v80_27 --samples 40 -j 2`, commit b3c02de, model against the extracted core's transistors, 18 CPU-minutes) met every row: the segments' sigma is 0.991 of the model's (2.04 % um), and the transistors' worst of 40 before trim, 0.116 LSB DNL and 0.273 LSB INL, lies inside the model's bands, which run from 0.086 LSB to a top of 0.160 to 0.165 LSB for DNL and from 0.269 LSB to a top of 0.296 to 0.298 LSB for INL (the top moves a little with each seed's switch spread; 6 seeds reach the DNL band and 3 the INL band). The switch and trim paths at code 8 spread by 42 to 157 Ohm at each level (eight copies a seed), the switches alone by 0.3 to 1.6 Ohm.

`make model` runs the model bench over the 40 seeds at tt_1v80_27 and prints each seed's INL from the model and the transistors with their difference, then the model's noise beside the noise bench's .noise figure at the same code. It then runs 1,000 dice on the model alone at each corner, drawing each segment with the kit's mismatch (2.06 % um / sqrt(W L)) and each switch path with the spread that the block decks show over the bench's seeds, and prints the worst DNL and INL before and after trim with the share of dice within 0.5 LSB DNL.

| corner | worst DNL before trim | worst DNL after trim | worst INL after trim | dice within 0.5 LSB DNL before / after trim |
| --- | --- | --- | --- | --- |
| tt_1v80_27 | 0.150 LSB | 0.087 LSB | 0.275 LSB | 100 % / 100 % |
| ss_1v62_m40 | 0.167 LSB | 0.080 LSB | 0.250 LSB | 100 % / 100 % |
| ff_1v98_85 | 0.148 LSB | 0.097 LSB | 0.301 LSB | 100 % / 100 % |

These are model figures of 1,000 dice a corner. The model's noise at code 255, tt_1v80_27, is 57.8 uV rms against 56.5 uV rms from .noise on the extracted core.

The figures above come from one `make model` run on the commit that brought the model. Because the model takes each segment from the same die's operating points as the linearity bench, the agreement row cannot see an error in the resistors' mismatch; it tests the switch and trim paths, the trim step, VCM, the references, the equations and the trim. In the 1,000-dice runs the VCM buffer and the trim step stay at their block-simulated means, and at ss_1v62_m40 and ff_1v98_85 the switch spread comes from four seeds. The row model_vcm_level holds the model bench's VCM within 20 mV of the reference midpoint at every corner, and a planted fault on the VCM buffer (`tests/faults/vcm_buffer_replica_ratio.patch`, the replica's sink drawn ten times too wide) moves it past 100 mV.

## Recoder verification

The recoder is checked in Icarus by `tb/vl_recoder_tb.sv` against a reference model written apart from the RTL. The model takes the sign and the magnitude of 2 CODE - 255, whose magnitude is always odd, and gives leg k bit 8 - k of the magnitude with the sign, so leg 8 is the half-LSB leg. The same testbench runs on the RTL and on the Yosys gate netlist that the whole-macro benches simulate, with the kit's functional cell models (`make recoder-tb`, or the `recoder` bench of signoff/vigilladder.toml).

Every code is loaded once in order and once in a scrambled order. After each rising UPDATE the legs must equal the model, the weighted sum must be 2 CODE - 255, and no leg may be up and down at once. CODE is then moved twice and UPDATE lowered while the outputs must hold, and a monitor counts any change of the outputs later than 5 ns after a rising UPDATE, an asserted reset or a change of PD.

The reset test starts with the flops and RESET_N unknown and checks that the outputs are unknown before any reset, parked while PD is pulsed high, and unknown again after it. RESET_N is then asserted while UPDATE strobes and CODE moves, and released, and every output must be known and parked until the first rising UPDATE. Asynchronous resets from full scale and with UPDATE high follow the conversion. An unknown output counts as a reset unknown, and every other error as a failure.

Power-down follows. With a code held, PD is asserted while CODE moves, and the legs must stay parked until PD falls and then show the held code again. Two strobes while PD is high must leave the legs parked, and the second code must appear when PD falls. A reset while PD is high clears the register, so the legs stay parked after PD falls until the next UPDATE. PD is also released while RESET_N is held, and asserted at the same moment as a rising UPDATE, whose code must appear when PD falls.

| figure | RTL | gate netlist | limit |
| --- | --- | --- | --- |
| checks | 8,384 | 8,384 | |
| failures | 0 | 0 | 0 |
| reset unknowns | 0 | 0 | 0 |

A planted fault (`tests/faults/recoder_down_without_sign.patch`, segment 3's down term taken without the sign) makes the bench report 2,100 failures (1,050 each on the RTL and the gate netlist).

## Recoder layout flow

`make recoder-flow` runs the stock OpenROAD flow scripts under $FLOW_HOME on vl_recoder for sky130hd (`flow/recoder_flow.sh`, `flow/config.mk`), with its run folders in build/flow. The constraints in `flow/constraint.sdc` are:

| constraint | value |
| --- | --- |
| clock | UPDATE, 20 ns |
| input and output delay | 6.67 ns (a third of the period) |
| derate | 0.95 early, 1.05 late |
| output load | 0.036 pF |
| Liberty corners | slow ss_n40C_1v60, fast ff_n40C_1v95 |

The output load is the up pin of one switch and the dn pin of its mirror, 14.3 and 11.0 fF at ff_1v98_85 (the largest of the three corners, `benches/switch_load.sp` on the switch schematic), and the 10 fF wire estimate of the top netlist. The `flow` bench reads the detailed router's DRC report and metric and the slack of each corner from 6_corner_slack.rpt, which the flow writes from its final database with extracted parasitics.

| figure | value | limit |
| --- | --- | --- |
| route violations | 0 | 0 |
| setup slack, slow | 4.77 ns | 0 |
| hold slack, slow | 5.92 ns | 0 |
| setup slack, fast | 6.05 ns | 0 |
| hold slack, fast | 6.48 ns | 0 |

The routed block holds 16 flops, 31 gates, 27 port buffers, 2 fanout buffers and 3 clock buffers on 0.0041 mm2 of die (28% utilization). PD takes the same input delay as the other inputs, and its path through a fanout buffer and one gate to a leg output, with both port delays against it, has the least setup slack. Delay cells are kept off the ports, as in synthesis, because the port buffers drive the switch inputs.

These figures are from `signoff sim signoff/vigilladder.toml recoder` and `flow` on the branch that brought them; `signoff run` in CI repeats both.

## Ports

| port | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V; logic, drivers and VCM buffer. Below the supply guard's trip (table below) every leg floats and the output is lost |
| VREFH, VREFL | input | 1.5 V and 0.3 V references |
| CODE[7:0] | input | offset-binary code, sampled on the rising edge of UPDATE |
| UPDATE | input | update strobe |
| RESET_N | input | asynchronous, active low; parks every leg at VCM (0 V differential). Hold it low while VDD ramps |
| PD | input | power-down, active high, a VDD-domain level: every leg parked, the divider and the VCM buffer off, VCM and the outputs floating. The code register is kept, so the last code returns when PD falls. The supply guard stays on and keeps drawing from VDD and VREFH. Tie it low when unused |
| TRIM_T1P[3:0], TRIM_T1N[3:0], TRIM_T2P[3:0], TRIM_T2N[3:0] | input | static trim codes of the 2R legs of segments 1 and 2 on each ladder; 8 is nominal |
| OUTP, OUTN | output | differential output, specified with 2 pF on each |
| VCM | output | common-mode node for observation, at most 1 pF outside |

One vl_supply_guard in the core compares VDD with VREFH. Above its trip it
reports VDD present (vdd_ok), and every switch works from VDD. Below its trip,
or with VDD absent, the gates of the pfets on VREFH are driven from VREFH and
every level device of every switch is held off whatever the code, so the legs
float, the outputs drift and neither reference feeds the dead VDD rail. The
output is lost below the trip and must be restored by RESET_N and a new
UPDATE once VDD is back: the extracted core's runs keep the code through a
dip to 0.8 V at three corners, but not at ff_1v98_85 with VDD at 1.98 V
(`signoff/pending`, brownout_code). With VREFH at 1.5 V the trips
are:

| corner | rising trip | falling trip | source |
| --- | --- | --- | --- |
| tt_1v80_27 | 1.482 to 1.489 V | 1.464 to 1.470 V | schematic, guard alone, 5 seeds, 0.4 mV/us ramps (`guard_trip`) |
| ss_1v62_m40 | 1.495 to 1.502 V | 1.462 to 1.469 V | schematic, guard alone, 5 seeds, 0.4 mV/us ramps (`guard_trip`) |
| ff_1v98_85 | 1.466 to 1.472 V | 1.454 to 1.460 V | schematic, guard alone, 5 seeds, 0.4 mV/us ramps (`guard_trip`) |
| tt_1v80_27 | 1.515 V | 1.422 V | extracted core in the whole macro, 2 mV/us ramps (`supply_sweep`) |
| ss_1v62_m40 | 1.545 V | 1.363 V | extracted core in the whole macro, 2 mV/us ramps (`supply_sweep`) |
| ff_1v98_85 | 1.489 V | 1.425 V | extracted core in the whole macro, 2 mV/us ramps (`supply_sweep`) |

These come from the clean-clone CI run of commit 56da1a9 (`make test`). The
falling trip of 1.363 V at ss_1v62_m40 misses its 1.40 V row and
stays in `signoff/pending`.

In the core the trips lie wider apart than in the guard alone, because the
switches load the gated supplies as VDD crosses VREFH. Keep RESET_N low while
VDD ramps, and raise the references before or after VDD in either order.

## Use

Two commands set up and run everything on a fresh machine:

    make sim CORNER=ss_1v62_m40   # whole macro on transistors; prints settling and supply current (tt_1v80_27 by default)
    make test                     # the test command: builds from source, runs pytest, the recoder bench and signoff run

`make trim MEAS=meas.csv` is the production trim, run on the tester's
measurement of each die at 27 C and 1.8 V with every trim at 8. The file is
CSV with the header line `code,volts` and one line for each of the 14 codes
0, 255, 31, 32, 63, 64, 95, 96, 159, 160, 191, 192, 223 and 224, in any order,
each with the differential output V(OUTP) - V(OUTN) in volts:

    code,volts
    0,-1.195312
    255,1.195312
    31,-0.904688
    ...

It prints the measured and predicted DNL at each of the six transitions and
then one line for each trimmed leg (`T1P = 9`), the code to set on its four
TRIM pins. Its last line names the verdict, and make exits with the
procedure's own status, which tells the test floor what to do with the die:

| exit | last line | meaning |
| --- | --- | --- |
| 0 | `trim verdict: 0 trimmed, set the printed codes` | trimmed; set the printed codes |
| 2 | `trim verdict: 2 measurement not usable, measure the die again` | the measurement cannot be used, and the line before it (`trim: FILE, line N: ...` or `trim: FILE: ...`) says why: a missing or unreadable file, a file that is not plain ASCII or UTF-8 (a byte-order mark, UTF-16, Latin-1), a wrong header, a line that is not a code and a voltage, a voltage outside +-1.2 V, a code outside the 14 above, a code given twice or missing, a reading more than 2 LSB from the ideal transfer, or a measured step that does not rise. Measure the die again, and reject it when a second measurement gives 2 as well |
| 3 | `trim verdict: 3 past the trim range, reject the die` | the die is past the trim range, and the line before it names the transition: the best codes leave more than 0.5 LSB at a transition, or a leg's code sits at 0 or 15 with more than half a step left at a transition it moves. Reject the die |

The ideal transfer is the straight line through codes 0 and 255, and those two
codes must lie within 2 LSB of the ideal full scale of +-1.1953 V. Line numbers
count every line of the file, comments and blank lines included. Any other
status, or a run without the verdict line, means that the command did not run
the procedure. Make reports every failed recipe as its own status 2, so the
`trim` target runs the procedure through a small GNU make plugin
(`scripts/make_status.c`, built into `build/make/` by the C compiler on first
use) that ends make with the procedure's status. The test floor therefore
needs GNU make 4.0 or later with its `gnumake.h` header and a C compiler.
`python3 -m vigilladder.trim meas.csv` runs the same procedure without make
and gives the same status and last line.

A segment 1 leg past the long end of the range makes the step at 63/64 and
191/192 fall, so such a die gives 2 on both measurements and is rejected by
the second. The procedure's tests (`tests/test_trim.py`) use a known-answer
set, a set whose transition error has the opposite sign, dice past the trim
range, the three tester files of the design review (a segment 3 error of
+0.868 LSB at 95/96, code 32 read 1 LSB below code 31, and code 160 reading
code 96's level), damaged files and files in other encodings
(`tests/cases/`, written by `scripts/gen_trim_cases.py` except the hand-typed
ideal die), and one measurement written by the
`trim_dice` bench from operating points of a test die with both segment 1
legs 1 % long (`tests/fixtures/trim_dice_long_tt_1v80_27.csv`, extracted core
at tt_1v80_27, command in its header), for which the procedure must give
T1P = 3, T1N = 3, T2P = 8 and T2N = 8, the codes that the bench applied.
`tests/test_make_trim.py` runs `make trim` on every file in `tests/cases` and
on that measurement and checks the exit status and the last line.

The project needs the `signoff` command, which judges the benches against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. Rows, cells and faults that are not built or not met yet stand in
`signoff/pending`, which `make test` prints.

`make model` runs the model bench over the 40 seeds at tt_1v80_27 and four at
each other corner, the noise bench at tt_1v80_27, and 1,000 dice a corner on
the model alone (`SEEDS` and `MODEL_DICE` change the counts). It prints the
table of the section "Error and noise model" and keeps it in
`build/model/model_report.txt`; it takes about 9 minutes on two cores.
`make mc SEEDS=40` and `make crossings` are the longer runs outside CI.

`make datasheet` (after `make test` or both `signoff run` commands) writes
`doc/datasheet.md` and its plots; it installs matplotlib and Pillow through
pip when they are missing, and calls `make layout-png` and `make schematics`.
Do not edit `doc/datasheet.md` by hand.

`make schematics` draws the four xschem leaves as PNG pictures in
`build/schematics/`. xschem draws a PNG only through an X server, so this
target needs `xvfb-run` (Debian's `xvfb` package), which CI does not install.

Other tools used as installed: ngspice, xschem, Magic, netgen, KLayout, a C
compiler (for the plugin of `make trim`),
Yosys (with read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`.

## Continuous integration

`.ci/run` checks the tools, installs what is missing, and calls `make test`,
which runs the signoff configurations side by side. The last whole run, on a
clean clone of commit 56da1a9 (8 cores, empty HOME, 2026-12-27), exited 0 in
4,149 s (69 minutes): pytest passed 232 tests, the recoder bench found no
failure, and both configurations ended SIGNOFF OPEN with only pending rows
failing. `signoff/vigilladder.toml` met 66 of its 67 spec rows (the guard's
falling trip at ss_1v62_m40 is open) and caught its 5 planted faults in
703 s, and `signoff/vl_ladder_core.toml` passed every check but the area
goal. Its user CPU time was not recorded. CI is over the 30 minutes that it
aims at (`signoff/pending`, ci_time).

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and the test or run that covers each.
- `doc/design_notes.rst`: design failures met so far, with their causes and fixes.
