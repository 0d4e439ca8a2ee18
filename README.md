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
               └────────────┘           │   R between nodes, 2R term. @VCM │
 TRIM_T1P/T1N/T2P/T2N[3:0] ───────────► │  N ladder: mirrored digits       │──► OUTN
                                        │  vl_trim4 in the 2R legs of      │
 VREFH ──┬─────────────────────────────►│   segments 1 and 2, each ladder  │
 VREFL ──┼──┬──────────────────────────►│                                  │
         │  │   ┌───────────────┐  VCM  └──────────────────────────────────┘
         └──┴──►│ vl_vcm_buffer │────────────────────────────────────────────► VCM
                └───────────────┘
```

## Results

RESULTS_TABLE

## Blocks

| block | form | file |
| --- | --- | --- |
| vl_switch3 | xschem leaf | `xschem/vl_switch3.sch` |
| vl_trim4 | xschem leaf | `xschem/vl_trim4.sch` |
| vl_vcm_buffer | xschem leaf | `xschem/vl_vcm_buffer.sch` |
| vl_ladder_core | SPICE, typed out by `scripts/gen_ladder_core.py` | `spice/vl_ladder_core.spice` |
| vl_recoder | SystemVerilog, mapped by Yosys onto sky130_fd_sc_hd | `rtl/vl_recoder.sv` |
| vigilladder | SPICE top | `spice/vigilladder.spice` |

The recoder's gate netlist is built from source (`synth/`) and simulated on
the kit's transistors in every whole-macro bench.

## Ports

| port | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V; logic, drivers and VCM buffer |
| VREFH, VREFL | input | 1.5 V and 0.3 V references |
| CODE[7:0] | input | offset-binary code, sampled on the rising edge of UPDATE |
| UPDATE | input | update strobe |
| RESET_N | input | asynchronous, active low; parks every leg at VCM (0 V differential). Hold it low while VDD ramps |
| TRIM_T1P[3:0], TRIM_T1N[3:0], TRIM_T2P[3:0], TRIM_T2N[3:0] | input | static trim codes of the 2R legs of segments 1 and 2 on each ladder; 8 is nominal |
| OUTP, OUTN | output | differential output, specified with 2 pF on each |
| VCM | output | common-mode node for observation, at most 1 pF outside |

## Use

Two commands set up and run everything on a fresh machine:

    make sim CORNER=ss_1v62_m40   # whole macro on transistors; prints settling and supply current (tt_1v80_27 by default)
    make test                     # the test command: builds from source, runs pytest, the recoder bench and signoff run

`make trim MEAS=meas.csv` is the production trim. The file holds the columns
`code,volts` with the differential output at codes 0, 255 and both sides of
31/32, 63/64, 95/96, 159/160, 191/192 and 223/224, every trim at 8, at 27 C and
1.8 V. It prints a 4-bit code for each trimmed leg and exits with an error on a
missing or garbled file.

The project needs the `signoff` command, which judges the benches against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. Rows, cells and faults that are not built or not met yet stand in
`signoff/pending`, which `make test` prints.

Other tools used as installed: ngspice, xschem, Yosys (with read_slang),
Icarus Verilog, and the sky130A PDK under `$PDK_ROOT`.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and the test or run that covers each.
- `doc/design_notes.rst`: design failures met so far, with their causes and fixes.
