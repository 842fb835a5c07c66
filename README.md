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
  t[4:0] ────> rtrim switches
```

Each block is one hand-written SPICE subcircuit in spice/. The table below
lists them.

| File | Block |
|---|---|
| spice/ota.spice | folded-cascode transconductor, 1:8/8:1 nfet_01v8_lvt doublet input, tails gated by vctl, 1 Mohm resistive-sense CMFB |
| spice/core.spice | the biquad: ota1 to ota4, C1 (14) and C2 (30) arrays of 0.2 pF cap_mim_m3_1 units per side |
| spice/master.spice | p-diffusion and res_high_po divider (k = 0.268), ota5, two rtrim |
| spice/rtrim.spice | res_high_po fixed branch with an always-on dummy switch, five binary branches |
| spice/erramp.spice | two-stage Miller op-amp, nfet_01v8_lvt input, pfet_01v8_lvt mirror loads |
| spice/bias.spice | mirrors from ibias, vctl replica for the top sources, cascode, sink and CMFB biases |
| spice/puktunedfilter.spice | the top cell |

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
| t0 to t4 | input | trim code, reset code 13 |
| vctl | output | tuning control voltage, for observation |

## 3. Results

All figures below are from ngspice 45 on the schematic (no layout exists
yet), after trim unless marked otherwise. Each names the run that made it.
`signoff sim` runs one bench at one corner; the whole set runs in CI as
`signoff run signoff/puktunedfilter.toml`.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed with their figures
in signoff/pending, which CI prints.

## 4. Trim procedure

The tester writes a code, waits for the loop, applies a 10 MHz tone through
the 1 kohm source and measures the output phase against the input by a
least-squares sine fit over whole cycles (python/puktunedfilter/phase.py).
A phase above -90 deg means the cutoff is above 10 MHz. Five
successive-approximation steps give the bracketing code and a sixth
measurement picks the neighbour nearer -90 deg. A search that ends at code 0
or 31 with the phase still on the wrong side fails with an error
(python/puktunedfilter/trim.py). The code is found at 27 C and 1.8 V and then
held.

## 5. Use

The project needs the `signoff` command on the PATH (the project's sign-off
tool; `signoff help`), ngspice 45 and the sky130A PDK under PDK_ROOT. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make` | installs the Python packages and runs the main job, the whole filter at tt from power-up (bench function) |
| `make test` | installs the Python packages, runs pytest and then `signoff run` on signoff/puktunedfilter.toml |

`make bench BENCH=hd3 CORNER=ss_cold` runs one bench at one corner. `make
review` runs the two design-review runs that are not sign-off rows (section 3
of doc/design_review.rst). `.ci/run` installs make where it is missing and runs
`make test`. CI_TIME

## 6. Documents

doc/design_review.rst holds the review findings and the run or test that
covers each. doc/failures.rst holds each design failure met, with its cause
and fix.
