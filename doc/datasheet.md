# Velqa datasheet

Velqa is a 2.4 GHz quasi-differential LNA for IHP SG13G2. It amplifies a single-ended 50 ohm antenna signal into a differential pair of source-follower outputs that drive a passive mixer, with no balun. It draws 9.2 mW at 1.2 V and 27 C, and less than 0.4 uA in power-down.

Every figure in this datasheet comes from the schematic: the kit's transistor, rsil and cap_cmim models with junction areas and estimated wire loads, and lumped inductors. The tables come from the sign-off run (`signoff run signoff/velqa.toml`), and the curves from `make plots`. No figure comes from an extracted layout yet, and no figure comes from the model, which is not written yet.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| band | 2.400 to 2.4835 GHz |
| source | 50 ohm |
| load | one sg13_lv passive-mixer switch pair on each output (W = 20 um, L = 0.13 um, 8 fingers) |
| reference current | 50 uA into iref |

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_hot (ff, 1.32 V, 85 C) and fast_cold (ff, 1.32 V, -40 C). The slow corners take the passives' wcs models and the fast corners their bcs models.

## Pins

| pin | direction | use |
|---|---|---|
| rfin | input | RF input, DC-blocked inside the core |
| outp | output | follower output in phase with the input |
| outn | output | follower output in antiphase with the input |
| pd | input | power-down, high is off |
| iref | input | 50 uA reference current |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## Electrical characteristics

Schematic, sign-off run. Gain, NF, balance and S11 are the worst point over the band.

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| differential gain (dB) | 19.2 | 18.2 | 20.0 | 19.0 | 16.8 | at least 10 |
| noise figure (dB) | 3.62 | 3.11 | 4.38 | 4.21 | 3.10 | at most 5.0 (stretch 4.5) |
| balance, worst of 30 mismatch samples (dB) | -34.2 | -26.6 | -29.6 | -27.6 | -30.4 | at most -20 |
| S11 (dB) | -20.9 | -18.9 | -20.4 | -14.5 | -15.9 | stretch, at most -10 |
| whole LNA gain at -30 dBm (dB) | 19.4 | 18.5 | 20.3 | 19.1 | 16.9 | at least 10 |
| supply current settle (ns) | 275 | 504 | 484 | 240 | 211 | at most 1000 |
| output common mode settle (ns) | 406 | 361 | 374 | 436 | 318 | at most 1000 |
| power-down current (uA) | 0.009 | 0.0002 | 0.010 | 0.37 | 0.010 | at most 2 |
| late over early ringing | 0.005 | 0.004 | 0.002 | 0.005 | 0.013 | at most 0.05 |
| supply power (mW) | 9.24 | | | | | at most 12 at tt |

Supply power at the other corners, from the wake-up bench in the recorded wake cases, is 7.3 mW at slow_cold and 11.2 mW at fast_hot. The output common mode is 0.40 V at tt, 0.29 V at slow_cold and 0.51 V at fast_hot.

The transistor two-tone intercept, with tones at 2.40 and 2.42 GHz of -30 dBm each, is -3.8 dBm at tt and -5.9 dBm at slow_cold (schematic, `make record-two-tone`). The specification judges IIP3 on the model, so this is a record and not the row.

## Curves

Gain and balance over frequency (schematic, `make plots`):

![gain and balance](img/gain.png)

Noise figure over frequency (schematic, `make plots`):

![noise figure](img/noise.png)

Input reflection (schematic, `make plots`):

![S11](img/match.png)

Supply current after power-down release (schematic, `make plots`):

![wake-up](img/wake.png)

## Power-down and wake-up

When pd is high, the bias block cuts every mirror output and pulls the bias nodes, the cascode gates and the follower gates to vss. The reference current keeps flowing to vss through its input diode. Each RF branch then has two off devices in series and each follower is off, whatever the LO does.

When pd falls, the mirror charges the bias nodes while the fast-charge switches hold the RF gate and vb1 on the bias diode for 342 to 425 ns over the five corners (plot_wake bench of runs/plots.toml, schematic). No current is boosted, so a longer pulse causes no overshoot. The supply current settles within 2% in at most 504 ns and the output common mode within 10 mV in at most 436 ns. With the reference current arriving 200 ns after the pd edge, the settle times from the edge grow by 200 ns (705 ns at slow_cold). Asserting pd again 200 ns into the pulse for 100 ns resets the one-shot, and the settle times from the last release match those of a first release (runs/wake_cases.txt).

## Area

The core is not drawn yet, so no layout area is given. The MIM capacitors of lna_core alone cover about 22,800 um2 of plate.
