# Velqa datasheet

Velqa is a 2.4 GHz quasi-differential LNA for IHP SG13G2. It amplifies a single-ended 50 ohm antenna signal into a differential pair of source-follower outputs that drive a passive mixer, with no balun. It draws 9.29 mW at 1.2 V and 27 C, and less than 0.7 uA in power-down. A low_gain pin steps the gain down by about 13 dB for strong signals, at the same input match and power.

Each figure names its source and the run that made it. Most come from the extracted blocks: lna_core, lna_bias, lna_follower and lna_step are simulated from their drawn layouts, extracted by Magic with the fingers merged back into the schematic's devices (the RF model's gate resistance kept on the core's RF devices), and the inductors as lumped models. The routes between the blocks are not drawn yet, and cells/lna.sp holds estimated loads on them. The intercept, compression and the model's agreement come from the Verilog-A model, fitted on that same netlist at each corner. The tables come from the sign-off run `signoff run signoff/velqa.toml` (`make signoff`), which CI makes on every landing, and the curves from `make plots` and `make model-plots`.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| band | 2.400 to 2.4835 GHz |
| source | 50 ohm |
| load | one sg13_lv passive-mixer switch pair on each output (W = 20 um, L = 0.13 um, 8 fingers) |
| reference current | 50 uA into iref |
| supply and ground | vdd and vss held at the pins with negligible impedance up to several GHz (the LNA's testbenches feed vdd through 1 ohm and hold vss ideal) |

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C) and fast_cold (ff, 1.32 V, -40 C). The slow corners take the passives' wcs models and the fast corners their bcs models.

The core holds 10 pF of decoupling between vdd and vss (Cdeca and Cdecb). With the inductance of the vdd and vss connections it resonates at 1/(2 pi sqrt(L x 10 pF)), near 2.5 GHz for 0.4 nH in the loop, and a resonance in or near the band lifts the core's ground and costs noise figure and gain. Keep the connections short, or decouple them further, to hold this resonance well away from the band.

## Pins

| pin | direction | use |
|---|---|---|
| rfin | input | RF input, DC-blocked inside the core |
| outp | output | follower output in phase with the input |
| outn | output | follower output in antiphase with the input |
| pd | input | power-down, high is off |
| low_gain | input | gain step, high selects the low-gain mode |
| iref | input | 50 uA reference current |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## Electrical characteristics

Extracted blocks except where a row says model, sign-off run. Gain, NF, balance and S11 are the worst point over the band.

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| differential gain (dB) | 21.2 | 20.5 | 21.8 | 20.6 | 18.9 | at least 10 |
| noise figure (dB) | 3.43 | 2.87 | 4.24 | 4.02 | 2.81 | at most 5.0 (stretch 4.5) |
| balance, worst of 30 mismatch samples (dB) | -33.3 | -28.5 | -30.0 | -27.7 | -29.1 | at most -20 |
| S11 (dB) | -18.2 | -17.5 | -18.8 | -14.5 | -14.9 | stretch, at most -10 |
| whole LNA gain at -30 dBm (dB) | 21.3 | 20.8 | 22.1 | 20.7 | 18.9 | at least 10 |
| supply current settle (ns) | 282 | 630 | 523 | 247 | 217 | at most 1000 |
| output common mode settle (ns) | 411 | 399 | 424 | 414 | 298 | at most 1000 |
| power-down current (uA) | 0.022 | 0.0004 | 0.026 | 0.67 | 0.017 | at most 2 |
| late over early ringing | 0.005 | 0.004 | 0.001 | 0.005 | 0.013 | at most 0.05 |
| supply power (mW) | 9.29 | 7.39 | 7.68 | 11.2 | 10.7 | at most 12 at tt |
| two-tone IIP3, tones at 2.40 and 2.42 GHz (dBm), model | -4.3 | -6.2 | -5.7 | -3.4 | -4.4 | at least -10 |
| model gain against transistors, worst band point (dB), model | 0.029 | 0.024 | 0.011 | 0.028 | 0.041 | at most 1 |

These figures hold with low_gain low. The noise figure meets the 4.5 dB stretch goal at every corner. Supply power is held to the specification at tt only, and the other corners are given for reference. The output common mode is 0.41 V at tt, 0.31 V at slow_cold and 0.50 V at fast_hot (wakeup bench of the sign-off run).

The specification judges IIP3 on the model, which the model bench fits on the extracted blocks at each corner and then runs with two tones of -30 dBm. A transistor two-tone run on the extracted blocks with the same tones gives -4.1 dBm at tt and -6.0 dBm at slow_cold (`make record-two-tone`, runs/two_tone.txt), 0.23 and 0.21 dB above the model. The input P1dB of the model is -14.2 dBm at tt (`make compression`, runs/compression.txt).

## Gain-step mode

With low_gain high the LNA steers 26 of the 32 cascode fingers of each branch into a 150 ohm dump load inside the core, so only 6 fingers reach the drain loads and the gain drops by about 13 dB. The input device and its cascode node carry the same current in both modes, so the input match, the balance network and the supply power hardly change. Use the low-gain mode when a strong signal would overdrive the mixer or the baseband. The input-referred compression is set by M0 and its cascode node and does not improve in the low-gain mode; only the signal at the outputs is smaller. Drive low_gain with CMOS levels; the figures below assume a 500 ohm driver with 200 ps edges.

Extracted blocks, sign-off run. Gain, balance and S11 are the worst point over the band.

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| differential gain, low-gain mode (dB) | 7.92 | 6.98 | 9.05 | 7.45 | 5.12 | |
| gain step, lowest in band (dB) | 13.2 | 13.6 | 12.8 | 13.1 | 13.8 | at least 12 |
| S11, low-gain mode (dB) | -17.9 | -17.8 | -19.1 | -14.2 | -14.7 | at most -10 |
| balance, low-gain mode, worst of 30 samples (dB) | -27.5 | -22.4 | -23.1 | -28.8 | -28.5 | at most -20 |
| gain within 1 dB after a low_gain edge, slower edge (ns) | 2.0 | 14.4 | 2.3 | 1.9 | 2.7 | at most 200 |
| output common mode within 10 mV after a low_gain edge, slower edge (ns) | 44 | 18 | 43 | 64 | 22 | at most 200 |
| supply power, low-gain mode (mW) | 9.26 | 7.37 | 7.63 | 11.17 | 10.69 | no more than the high-gain mode at tt |
| power-down current with low_gain high (uA) | 0.022 | 0.0004 | 0.026 | 0.67 | 0.017 | at most 2 |

The limits are the project's own. The gain settles within a few nanoseconds of the edge. The output common mode takes longer, because the DC level of the drain nodes moves when the switched fingers leave them, and the step couples through the followers' input capacitors. The model has no low_gain pin yet, so simulate the mode on the transistor netlist.

## Curves

Gain and balance over frequency (extracted core, bias, followers and switch block in the high-gain mode, `make plots`):

![gain and balance](img/gain.png)

Noise figure over frequency (extracted core, bias, followers and switch block in the high-gain mode, `make plots`):

![noise figure](img/noise.png)

Input reflection (extracted core, bias, followers and switch block in the high-gain mode, `make plots`):

![S11](img/match.png)

Supply current after power-down release (extracted core, bias, followers and switch block in the high-gain mode, `make plots`):

![wake-up](img/wake.png)

Gain against input power at the band edges and centre, with P1dB (model, tt card, `make compression` and `make model-plots`):

![compression](img/compression.png)

Two-tone IIP3 against the power of each tone, for four tone pairs across the band (model, tt card, `make iip3` and `make model-plots`):

![IIP3](img/iip3.png)

## Power-down and wake-up

When pd is high, the bias block cuts every mirror output and pulls the bias nodes, the cascode gates and the follower gates to vss. The reference current keeps flowing to vss through its input diode. Each RF branch then has two off devices in series and each follower is off, whatever the LO does.

When pd falls, the mirror charges the bias nodes while the fast-charge switches hold the RF gate and vb1 on the bias diode for 370 ns at fast_cold, 421 ns at tt and 466 ns at slow_hot (plot_wake bench of runs/plots.toml). No current is boosted, so a longer pulse causes no overshoot. The supply current settles within 2% in at most 630 ns and the output common mode within 10 mV in at most 424 ns (sign-off run). With the reference current arriving 200 ns after the pd edge, the settle times from the edge grow by 200 ns (830 ns at slow_cold). Asserting pd again 200 ns into the pulse for 100 ns resets the one-shot, and the settle times from the last release are within 8 ns of those of a first release (`make record-wake`, runs/wake_cases.txt).

## Using the model in a system simulation

model/velqa_lna.va is a Verilog-A model of the whole LNA with the pins of the transistor subcircuit, in the same order. Compile it with OpenVAF (`make model` writes build/model/velqa_lna.osdi) and load it in ngspice before the netlist is read. Then take the card of the corner you want from model/velqa_lna.lib, which `make model-cards` writes from the model and fidelity benches of the last sign-off run:

    .lib model/velqa_lna.lib tt
    N1 rfin outp outn pd iref vdd 0 velqa
    .control
    pre_osdi build/model/velqa_lna.osdi
    .endc

The sections are tt, slow_cold, slow_hot, fast_hot and fast_cold. Every parameter is a model parameter, so you change it on the .model card and not on the instance.

| parameter | meaning | tt card |
|---|---|---|
| cpin | shunt capacitance at the pin | 39.8 fF |
| rin, lin, cin | series branch of the input network, from the pin to vss | 44.3 ohm, 8.13 nH, 0.506 pF |
| f_tone | frequency at which the voltage across cin is scaled to half the source EMF | 2.44 GHz |
| a1 | gain from that scaled voltage to an open output, at fc | 11.04 (20.9 dB) |
| a3 | cubic coefficient in 1/V^2, positive compresses | 387 |
| vsat | level at which the transfer saturates | 0.750 V |
| fc, q | centre and quality factor of the output resonance | 2.418 GHz, 1.48 |
| imbalance_db, imbalance_deg | outp over -outn, magnitude and phase, exact at f_imbalance | 0.28 dB, -2.17 deg |
| f_imbalance | frequency at which the imbalance is fitted | 2.44175 GHz |
| rout, lout, cout | output resistance, series inductance and parallel capacitance of each output | 51.6 ohm, 63 pH, 0 |
| nf_db | noise figure against 50 ohm at 290 K, highest in the band | 3.43 dB |
| idd_on, idd_pd | supply current amplifying and in power-down | 7.70 mA, 22 nA |
| vcm | output common mode | 0.41 V |
| t_dead, t_wake | time with no gain after release, then the lag of the enable | 122 ns, 66 ns |
| riref, iref_on | iref pin resistance, and the reference current the enable needs (not on the card) | 10 kohm, 25 uA |

The model follows the transistors' circuit in outline. The pin sees cpin and a series rin, lin and cin to vss, fitted to the transistors' S11 from 0.5 to 6 GHz, so the pin reflects as the LNA does and draws no DC current. The voltage across cin, with any slow DC level removed, drives the nonlinearity, so a blocker far from the band reaches it only as weakly as the input network passes it. The nonlinearity is vsat tanh(u/vsat) of a cubic u, whose total cubic term is exactly a3 from the single-tone sweep between -35 and -20 dBm, and vsat is fitted to tones at -10 and -5 dBm. A band-pass output resonance at fc, fitted to the transistors' open-output gain over the band with the wide-band gain at low weight, shapes the signal. Each output is a source behind rout and lout, fitted from the gain into one and into two mixer switch pairs. The noise is a voltage in series with the pin that gives nf_db against a 50 ohm source at 290 K. After pd falls, and only while at least iref_on flows into iref, the gain stays off for t_dead and then rises with the lag t_wake, both fitted to a transistor wake-up run at each corner.

Against the transistors at the same corner, from the sign-off run. The model bench holds rows model_gain, model_s11_band and model_s11_wide of signoff/velqa.toml at every corner. The fidelity bench holds model_load and model_wake at every corner, and model_strong, model_blocker_low and model_blocker_high at tt, because their transients take minutes:

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold | row |
|---|---|---|---|---|---|---|
| gain error in the band, one switch pair (dB) | 0.029 | 0.024 | 0.011 | 0.028 | 0.041 | at most 1 |
| gain error with two switch pairs on each output (dB) | 0.032 | 0.027 | 0.021 | 0.031 | 0.041 | at most 0.2 |
| S11 error in the band (dB) | 0.16 | 0.21 | 0.23 | 0.15 | 0.10 | at most 2 |
| S11 error from 0.5 to 6 GHz outside the band (dB) | 0.49 | 0.49 | 0.41 | 0.48 | 0.55 | at most 3 |
| wake-up time to within 1 dB, model against transistors (ns) | 0.6 | 0.6 | 1.2 | 2.3 | 0.5 | at most 30 |
| gain error at -10 and -5 dBm (dB) | 0.28 | | | | | at most 0.2, missed |
| loss under a -10 dBm blocker at 0.9 GHz, error (dB) | 2.24 | | | | | at most 1, missed |
| loss under a -10 dBm blocker at 5.5 GHz, error (dB) | 0.02 | | | | | at most 1 |

Under the 0.9 GHz blocker the transistors lose 1.55 dB of a -40 dBm wanted tone at 2.44 GHz and the model 3.78 dB, so the model is cautious there. Gain and intercept are referred to half the source EMF, the available power of a 50 ohm source. The intercept of the library's card is 0.4 dB below the transistors' two-tone run at tt (-4.5 against -4.1 dBm, the card_iip3_dbm figure of the fidelity bench), and the model bench's card, which rows iip3 and model_gain judge, 0.2 dB below it (-4.3 dBm). About 0.11 dB of that comes from its 51 ohm output, which drives the switch pairs whose nonlinearity the fitted cubic already holds, and 0.09 dB from the products that the fitted saturation adds at -30 dBm tones. The strong tones run at tt alone, so the other corners' cards take the tt vsat.

The model still leaves some things out. The transistors' gain dips between 1.2 and 1.7 GHz, which a second-order output resonance cannot follow, so the model is up to 5 dB high there, and within about 1 dB elsewhere from 0.5 to 6 GHz. A blocker at 0.9 GHz desensitises the model more than the transistors, because part of the transistors' compression sits behind their output selectivity while the model has one nonlinearity at the gate. The supply current does not follow the signal: the transistors draw 2.6% more at tt with a -20 dBm tone than at -35 dBm (1.8 to 2.6% over the corners), which a link budget can take as a margin. The iref pin is a resistor, and the model has no mismatch, so its balance is that of the nominal corner. Use the transistor netlist for anything that depends on these.

## Layout and area

The drawn core, lna_core, is 199 um by 217.6 um, an area of 43,302 um2 (lna_core.area_um2 from the LVS check of `signoff run signoff/velqa_core.toml`). It passes the kit's DRC deck with zero errors and matches its schematic in LVS. The RF devices are mirror images about the vertical axis, in three rows a side (the input device, the kept and switched cascode fingers, and the dump fingers), with the bias diode on the axis, and the MIM capacitors fill the bands above and below them. Every port is labelled at the core's edge on metal: in, s0 and d0 on the west edge, g1, vb1, s1 and d1 on the east edge, vdd on the north edge, and nbias, fc, vcas, seg_drain, seg_dump and vss on the south edge near the axis.

![drawn core](img/core.png)

The pictures are drawn from the built blocks by `tclsh scripts/block_picture.tcl CELL`. The project's own measurement of the built core (`make rules`) places every N+ area within 1.94 um of a substrate tie (LU.b allows 20 um) and finds the smallest space beside a wide line to be 0.30 um on Metal1 (0.22 um required), 0.24 um on Metal2 to Metal5 (0.24 um required, met exactly) and 2.4 um beside lines wider than 10 um (0.6 um required). TopMetal2 carries no line wider than 5 um.

The bias, lna_bias, has an area of 9,333 um2 and the follower, lna_follower, 4,323 um2 (109.5 um by 39.5 um), each from the LVS check of its own configuration (`signoff run signoff/velqa_bias.toml`, `signoff run signoff/velqa_follower.toml`). Both pass the kit's DRC deck with zero errors and match their schematics. One follower layout serves both outputs. The bias puts nbias, vcas and fc on the edge that faces the core, vfg and vbf on the edge toward the followers, and iref and pd on the far edge. The follower takes in and vdd on its top edge, from the core, and gives out and vss on its bottom edge, toward the mixer. In the bias no N+ area is more than 10.8 um from a substrate tie and in the follower 3.75 um (`make rules`).

![drawn bias](img/bias.png)

![drawn follower](img/follower.png)

The gain-step switch, lna_step, has an area of 1,058 um2 (31.2 um by 33.9 um) from the LVS check of `signoff run signoff/velqa_step.toml`, passes the kit's DRC deck with zero errors and matches its schematic. Its hold capacitor Chold lies over the whole block. It is meant to sit below the core on the axis, so vcas, seg_drain and seg_dump leave on its north edge near the axis, low_gain, pd and vss on its south edge and vdd on its north edge, 14.1 um east of the axis. Its hold level draws about 14 to 21 uA from vdd across the corners (the hold level of its testbench over the 15 kohm of XRhold). No N+ area is more than 1.80 um from a substrate tie (`make rules`).

![drawn gain-step switch](img/step.png)

The blocks are not yet placed into one macro, so the routes between them and to the pins are yours to draw, and the figures above assume the loads that cells/lna.sp puts on them (10 to 40 fF a route, 40 fF on rfin).

## Outputs

Each output is an NMOS source follower, AC-coupled from its drain node and biased from the bias block. Its figures below come from the follower's own configuration (`signoff run signoff/velqa_follower.toml`), on the extracted follower driving one passive-mixer switch pair with the LO high, its gate and sink biased by copies of the bias block's replicas.

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| voltage gain into one switch pair at 2.44 GHz | 0.719 | 0.728 | 0.707 | 0.712 | 0.717 |
| output impedance at 2.44 GHz, switch pair lifted off (ohm) | 47.6 - j10.6 | 45.9 - j10.2 | 49.0 - j11.3 | 48.6 - j10.7 | 46.3 - j10.0 |
| output DC level with the drain node at vdd - 0.55 V (V) | 0.39 | 0.31 | 0.47 | 0.47 | 0.30 |
| follower current (mA) | 1.14 | 1.07 | 1.16 | 1.20 | 1.11 |

The gain row of the follower's configuration requires at least 0.70. The output impedance is that of the follower alone with its input held, so a heavier mixer load lowers the gain in proportion to it.

## Off-core parts

You must add six inductors outside the core. Each is modelled as a series inductance and loss, with the loss set by Q at 2.44 GHz and rising with the metal's temperature coefficient of 3.9e-3 per K. The figures above assume these values.

| inductor | from | to | value | Q at 2.44 GHz |
|---|---|---|---|---|
| Lg | rfin pin | core input in | 8 nH | 15 |
| Lg1 | g1 | vb1 | 5.5 nH | 15 |
| Ls0 | s0 | vss | 1.1 nH | 10 |
| Ls1 | s1 | vss | 1.5 nH | 10 |
| Ld0 | vdd | d0 | 15 nH | 10 |
| Ld1 | vdd | d1 | 15 nH | 10 |

Lg1 is the off-core part that balance depends on most (`make sensitivity`, runs/sensitivity.txt): 3.2% less Lg1 costs 3.6 dB of balance at tt, and Lg1 is set for the worst corners of both gain modes, so hold it within about 3% of its value.

## Logic and start-up

Velqa holds no synthesised logic. The pd buffers and the fast-charge one-shot are transistors in lna_bias, the low_gain buffers and the two NAND gates that select the cascode groups are transistors in lna_step, and you duty-cycle the LNA and choose its gain from the radio through pd and low_gain. Velqa has no self-biased block either: every bias current is mirrored from the 50 uA that you feed into iref, so no start-up circuit is needed. The specification's logic and start-up items therefore have nothing to judge.
