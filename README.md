<!-- ---------------------------------------------------------------------- -->
<!-- README.md  puktunedfilter datasheet and project guide                  -->
<!-- ---------------------------------------------------------------------- -->

# puktunedfilter

puktunedfilter is a fully differential, second-order Butterworth Gm-C low-pass
hard macro for SKY130 with a 10 MHz cutoff. It is the anti-aliasing filter
ahead of the ADC in an ultrasound or image-sensor receive channel, and runs
from 1.62 V to 1.98 V over -20 C to 85 C. A master copy of the transconductor
is held at gm = 1/(k R) by a tuning loop, the four slave copies in the biquad
share its control voltage, and a 5-bit trim of the reference resistor removes
the spread of R, C and the loop's offset.

## 1. Block diagram

```
  inp,inn ──[ core: ota1 ─ C1 ─ ota3 ─ C2 ]── outp,outn ──> ADC (1 pF each side)
                    ota2 (damping), ota4 (feedback)
                         ▲ vctl, vbp, vbpc, vbnc, vbcm, vbns
  refp,refn ──[ master: divider k ─ ota5, rtrim x2 ]──> mp,mn ──[ erramp ]──> vctl
  ibias ─────[ bias ]── vbp (follows vctl), vbpc, vbnc, vbcm, vbns, vbea
  sclk,sdi,sle,rst_n ──[ trim_reg ]── t[4:0] ──> rtrim switches
                                    └─ sdo
```

Each analog block is one hand-written SPICE subcircuit in spice/, and the
trim register is synthesisable SystemVerilog. The table below lists them.

| File | Block |
|---|---|
| spice/ota.spice | folded-cascode transconductor, 1:8/8:1 nfet_01v8_lvt doublet input (12/2.5 units), tails gated by vctl, 1 Mohm resistive-sense CMFB with a 0.3 pF tap capacitor |
| spice/core.spice | the biquad: ota1 to ota4 and the capacitor array |
| spice/core_capacitors.spice | C1 (6 units of 10/8.4) and C2 (15 units of 10/10) cap_mim_m3_1 per side, and two nfet_01v8 gate-oxide capacitors (10/10.4) on each output |
| spice/core_banks.spice | banks for the 5 MHz mode, switched at their vss end: C1 21 MIM units of 10/9, C2 15 of 10/10 and seven gate-oxide capacitors (10/10.45) per side, and the bw5 buffer |
| spice/ota_master.spice | the master's transconductor: the slaves' cell with each side's top sources stacked on four times the gate area, for the master's offset |
| spice/master.spice | divider of thick-oxide p-diffusion with res_high_po (k = 0.256), ota5 (ota_master), two rtrim |
| spice/rtrim.spice | res_high_po fixed branch with an always-on dummy switch, five binary branches (-33.6% and +57.8%) |
| spice/erramp.spice | two-stage Miller op-amp, nfet_01v8_lvt input pair with one tail, each side split 1:3 into the pfet_01v8_lvt mirror; in power-down its drive is off and vctl held at vss |
| spice/bias.spice | mirrors from ibias, vctl replica for the top sources, cascode, sink and CMFB biases; the pd inverter and the switches that pull every line to its off rail |
| spice/puktunedfilter.spice | the top cell |
| layout/*.tcl | Magic scripts of the drawn core, master, error amplifier, bias and the top cell, from the kit's generators |
| rtl/trim_reg.sv | trim register: three-wire serial load, latch of whole words only, read-back, asynchronous reset to code 13 |
| model/puktunedfilter.va | Verilog-A model of the filter, fitted at each corner by the model bench |

## 2. Ports

The top cell's ports are given below.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | signal, around vcm |
| outp, outn | output | to the ADC, 1 pF each side |
| vcm | input | common mode, 0.95 V to 1.05 V |
| refp, refn | input | vcm + 100 mV and vcm - 100 mV |
| ibias | input | 10 uA into the macro |
| t0 to t4 | input | trim code from the trim register, reset code 13 |
| vctl | output | tuning control voltage, for observation |
| pd | input | power-down, CMOS level, high for power-down; the outputs are then high impedance |
| bw5 | input | cutoff mode, CMOS level, high for 5 MHz; the same trim code holds both modes |
| rst_n, sclk, sdi, sle | input | trim register reset and serial port |
| sdo | output | trim register read-back |

## 3. Results

All figures below come from one whole run of `.ci/run` in a fresh clone
with an empty HOME at commit 324f0bc, from ngspice 45, and for the trim
register from Icarus 13 and OpenROAD. `signoff run` gave SIGNOFF PASS on
signoff/core.toml, signoff/master.toml, signoff/erramp.toml and
signoff/bias.toml, and SIGNOFF OPEN on signoff/puktunedfilter.toml and
signoff/puktunedfilter_macro.toml, whose failing rows are all on the
pending list. Every bench of signoff/puktunedfilter.toml that holds a
drawn block (the core, the master, the error amplifier, the bias) simulates
its capacitance extraction from Magic, with each transistor's parallel
fingers joined (make merged), and the benches of
signoff/puktunedfilter_macro.toml simulate the whole macro extracted flat.
Joining the fingers is exact at tt but not at the slow and fast corners,
where the kit's models give a joined device a slightly different current,
so the settled output common mode and the rows that wait for it read
differently on Magic's single-finger netlist.
The cmfb bench opens loops inside the core and so simulates a schematic
copy of it with the former estimated wire loads, and the rtrim bench holds
the trimmed resistor's schematic alone. Note that signoff's own table
labels a figure "on the schematic" where any cell of its bench is a
schematic; the run's netlists show the extracted blocks. The table gives
each row's figure nearest its limit over the corners it is judged at,
whether it comes from the extracted blocks (ext), the flat extracted macro
(macro) or a schematic (sch), and whether it is taken before or after
trim. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62
V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C), with res and
cap moving with the process, and the project's own ff_hot_lowvdd (ff
devices, res and cap low, 1.62 V, 85 C) and ff_rchigh_hot_lowvdd (ff
devices, res and cap high, 1.62 V, 85 C). Rows named bw5_ are read with bw5
high, on the code of the 10 MHz search.

| Row | Limit | Worst | Where | Netlist | Trim |
|---|---|---|---|---|---|
| cutoff_after_trim | 9.4 MHz to 10.6 MHz | 9.74 MHz (range 9.74 to 10.12) | ss_cold, 85 C, 1.62 V | ext | after |
| cutoff_after_trim_stretch | 9.7 MHz to 10.3 MHz | 9.74 MHz, met | ss_cold, 85 C, 1.62 V | ext | after |
| passband_gain | -0.5 dB to 0.5 dB | -0.091 dB | ss_hot | ext | after |
| hd3 | at most -36 dBc | -46.2 dBc | ss_hot | ext | after |
| hd3_stretch | at most -42 dBc | -46.2 dBc | ss_hot | ext | after |
| output_noise | at most 250 uVrms | 234.5 uVrms (222.9 at tt) | ss_hot | ext | after |
| tuning_loop_pm | at least 55 deg | 67.6 deg | ff_cold, least over codes 0, 13, 31 | ext | codes fixed |
| tuning_startup | at most 50 us | 2.12 us | ss_cold | ext | reset code |
| tuning_startup_from_vdd (own) | at most 50 us | 8.51 us | ff_hot | ext | reset code |
| tuning_startup_late_references (own) | at most 50 us | 12.83 us | ff_hot | ext | reset code |
| cmfb_pm | at least 50 deg | 61.5 deg | ff_hot | sch copy | reset code |
| power | at most 3 mW | 2.22 mW | tt | ext | reset code |
| trim_span_down | at most -25% | -33.6% | ss_cold | sch | not applicable |
| trim_span_up | at least 25% | +57.8% | ss_cold | sch | not applicable |
| function_tt | at least 20 dB | 25.7 dB | tt | ext | code 13 written through the trim register, from power-up, with one power-down and one mode change |
| function | at least 20 dB | 22.6 dB | ff_hot | ext | the same |
| trim_mismatch_cutoff | 9.4 MHz to 10.6 MHz | 9.54 MHz (range 9.54 to 10.18) | ff_hot, -20 C, 1.62 V, sample 2 | ext | after |
| trim_mismatch_gain | -0.5 dB to 0.5 dB | -0.103 dB | ss_cold, 85 C, 1.62 V, sample 3 | ext | after |
| trim_measurements | at most 6 | 5 | every sample | ext | search |
| output_offset (own) | at most 10 mV | 1.36 mV | ff_hot, -20 C, 1.98 V, sample 3 | ext | after |
| supply_rejection (own) | at least 40 dB | 33.4 dB, missed (pending) | ff_hot, -20 C, 1.62 V, sample 3 | ext | after |
| headroom_margin (own) | at least 50 mV | 54.5 mV | ff_rchigh_hot_lowvdd | ext | after |
| divider_spread_cutoff (own) | 9.4 MHz to 10.6 MHz | 9.74 MHz (range 9.74 to 10.17) | ss_cold, p-diffusion at 1.15 | ext | after |
| pd_current_tt (own) | at most 1000 nA | 9.1 nA | tt | ext | reset code |
| pd_current (own) | at most 10000 nA | 1030 nA | ff_hot | ext | reset code |
| pd_wakeup (own) | at most 10 us | 25 us (window end), missed (pending); 3.98 us to 5.98 us elsewhere; at ss_hot it is met with the fingers joined and fails on Magic's single-finger netlist, where the output common mode settles more than 10 mV above vcm | ss_cold | ext | reset code |
| bw5_cutoff_after_trim (own) | 4.7 MHz to 5.3 MHz | 4.88 MHz (range 4.88 to 5.03) | ss_cold, 85 C, 1.62 V | ext | after, code of the 10 MHz search |
| bw5_trim_mismatch_cutoff (own) | 4.7 MHz to 5.3 MHz | 4.75 MHz (range 4.75 to 5.10) | ff_hot, -20 C, 1.62 V, sample 2 | ext | the same |
| bw5_passband_gain (own) | -0.5 dB to 0.5 dB | -0.091 dB | ss_hot | ext | the same |
| bw5_hd3 (own) | at most -36 dBc | -46.4 dBc (1 MHz) | ss_hot | ext | the same |
| bw5_output_noise (own) | at most 250 uVrms | 181.7 uVrms (173.0 at tt) | ss_hot | ext | the same |
| bw5_tuning_loop_pm (own) | at least 55 deg | 67.9 deg | ff_cold, least over codes 0, 13, 31 | ext | codes fixed |
| bw5_cmfb_pm (own) | at least 50 deg | 61.5 deg | ff_cold | sch copy | reset code |
| bw5_power (own) | at most 3 mW | 2.22 mW | tt | ext | reset code |
| bw5_pd_wakeup (own) | at most 10 us | 15 us (window end), missed (pending); 4.28 us to 7.01 us elsewhere | ss_cold | ext | reset code |
| mode_switch (own) | at most 10 us | 11 us (window end), missed (pending); 0.60 us to 1.02 us elsewhere | ss_cold | ext | reset code |
| core_area (stretch) | reported | 112,495 um2 (396.9 um x 283.5 um) | bounding box | layout | not applicable |
| extraction_shift (stretch) | reported | -7.8% to -8.6% | ff_hot_lowvdd (-8.6%) | ext blocks against sch | before, reset code |
| core_q (own, signoff/core.toml) | 0.67 to 0.75 | 0.691 to 0.707 | ss_cold | ext | vctl held at 0.69 V |
| master_k (own, signoff/master.toml) | 0.23 to 0.29 | 0.246 to 0.264 | ff_hot at 85 C, ss_cold at -20 C | ext | code 13 |
| erramp_offset (own, signoff/erramp.toml) | -3 mV to 3 mV | -1.30 mV (-0.63 to -1.30) | ff_hot | ext | not applicable |
| bias_unit_current (own, signoff/bias.toml) | 9 uA to 11 uA | 9.38 uA (9.38 to 10.02) | ss_cold | ext | not applicable |
| macro_area (own, signoff/puktunedfilter_macro.toml) | at most 225,000 um2 | 219,500 um2 (774.4 um x 283.5 um) | bounding box | layout | not applicable |
| macro_cutoff_shift (own, the same) | -12% to 0% | -9.6% (-8.6% to -9.6%) | ff_hot_lowvdd | macro against sch | before, reset code |
| cm_step_overshoot (own, the same) | at most 20% | 87.4%, missed (pending); 76.6% least | ff_hot | macro | reset code |
| cm_step_settle (own, the same) | at most 3 us | 1.47 us | ff_rchigh_hot_lowvdd | macro | reset code |
| model_cutoff | at most 3% | 1.00% (0.09% to 1.00%) | ff_hot_lowvdd | model against ext | before, codes 0, 13, 31 |
| bw5_model_cutoff (own) | at most 3% | 0.95% (0.18% to 0.95%) | ff_hot_lowvdd | model against ext | before, codes 0, 13, 31 |
| model_hd3 (own) | at most -36 dBc | -46.6 dBc | ss_hot | model, 64 cycles | model's code nearest 10 MHz |
| model_wake (own) | at most 0.1% | 0.007% | tt | model | model's code nearest 10 MHz |
| logic_bench | at most 0 | 0 failed of 322 checks | tt | RTL in Icarus | not applicable |
| logic_reset | at most 0 | 0 outputs x or z | tt | RTL in Icarus | not applicable |
| flow_slack | at least 0 ns | 0.207 ns (hold, fast corner) | slow and fast, 5% derate | routed block | not applicable |
| flow_violations | at most 0 | 0 | routed block | routed block | not applicable |

The design-review runs that are not rows are given with their figures in
doc/design_review.rst (section 3).

The plot below shows the response at three corners in both modes, on the
extracted core, after the trim at 27 C and 1.8 V, measured at each corner's
own supply and temperature. It is made by `make plots` at commit e521744
(the response bench, then doc/plot_response.py), before the master, the
error amplifier and the bias were drawn and the divider changed; it was not
made again on the circuits of the CI run above, whose cutoffs after trim
lie within 9.74 MHz to 10.12 MHz against 9.83 MHz to 10.28 MHz then. The
datasheet's noise and model plots are from the same commit, and its layout
picture is of the macro at the CI run's circuits (make layout-plot).

![Response after trim](doc/response.png)

The trimmed response departs from the ideal Butterworth by +3.5 dB to
+3.8 dB at ten times the cutoff (36.2 dB to 36.5 dB of attenuation there),
from the feedthrough zeros of two transconductors (doc/design_review.rst,
section 7.4). Seven figures of the project's own are not met: the
three-sigma reading of the cutoff at ff_hot (in both modes) and of the
output offset over mismatch (make mismatch), the two wake-up rows and the
mode change, which wait for the output common mode to come within 10 mV of
vcm where it settles 15 mV away at ss_cold, the supply rejection on the
mismatch samples, and the common-mode step's overshoot on the extracted
macro. A neutralising capacitor pair for the stopband is drawn and run but
not yet in the design. Each is listed with its figures in signoff/pending,
which CI prints.

## 4. Datasheet

doc/datasheet.rst is the macro's datasheet. It gives the electrical
characteristics at each corner, the trim procedure and the trim register's
protocol, the layout and its area, the Verilog-A model, and the run behind
every figure, with plots of the response, the output noise density, the
model's cutoff against code and HD3 record, and the drawn macro, with both
abstracts.

## 5. Use

The project needs the `signoff` command on the PATH (the project's sign-off
tool; `signoff help`), ngspice 45 with its d_cosim bridge to Icarus, Magic, netgen, KLayout,
OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, and the sky130A PDK under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make` | installs the Python packages, draws the blocks and the macro and runs the main job, the whole filter at tt from power-up (bench function) |
| `make test` | installs the Python packages, draws the blocks and the macro, runs pytest and then `signoff run` on every configuration in signoff/ |

`make bench BENCH=hd3 CORNER=ss_cold` runs one bench at one corner, and
`make logic`, `make flow` and `make model` run the trim register's testbench,
its OpenROAD flow and the model's build. `make plots` draws the datasheet's
plots, `make layout-plot` the macro's picture alone and `make abstracts` the
tables of the macro's and the trim register's abstracts. `make review` runs the two design-review runs that are not sign-off
rows (section 3 of doc/design_review.rst), and `make mismatch`, `make
crossings`, `make hd3-levels` and `make noise-contributors` run the longer
review runs of its section 5. `.ci/run` installs make and patch where they
are missing, checks that the tools it signs off with are on the machine, and
runs `make test`.

A whole `.ci/run` in a fresh clone with an empty HOME at commit 324f0bc,
with nothing else running on this 8-core machine, exited 0 in 783 s,
against the 1800 s that the project aims at. It gave SIGNOFF PASS on
signoff/bias.toml, core.toml, erramp.toml and master.toml, and SIGNOFF OPEN
on signoff/puktunedfilter.toml and puktunedfilter_macro.toml, every failing
row on the pending list; its figures are those of section 3. The blocks'
and the macro's runs go beside the filter's on two cores. Every drawn
cell is simulated with its parallel fingers joined (make merged): with
Magic's single-finger netlists the same run had passed 50 minutes when it
was stopped. Section 8 of doc/datasheet.rst gives every bench's time in
this run.

## 6. Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the review
findings and the run or test that covers each. doc/failures.rst holds each
design failure met, with its cause and fix.
