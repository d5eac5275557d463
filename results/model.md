# Model sweeps

Command: `make model-sweeps (python3 -m tools.model_sweeps)`, 2026-12-24. The model is `model/harvester.va`, compiled by OpenVAF and run in ngspice. Its parameters are fitted to the model bench's block runs at tt, 27 C, VSTORE 2.0 V, from block runs made in the same command on the extracted core (`results/model_fit_tt.csv` lists them): harvester_analog at 5 nA in four and three stages at -12 and -8 dBm and in six stages at -12 dBm, and the monitor alone at three RF amplitudes with a 50 and a 500 nA bias. The block runs use the kit's typical sections at 27 C, as signoff's tt corner does. Every other figure here comes from the model.

## Fitted parameters

| Parameter | Value |
|---|---|
| kpump | 0.8479  |
| von | 0.3882 V |
| rpump | 8899 Ohm |
| cin | 2.689e-13 F |
| gshunt6 | 1e-09 S |
| gshunt4 | 9.522e-07 S |
| gshunt3 | 2.211e-06 S |
| kthird | 0.8822  |
| kfirst | 0.188  |
| kmon | 0.8614  |
| ismon | 1.578e-10 A |
| nmon | 1.744  |
| VMON output resistance, four stages, 5 nA | 17.8 MOhm |

## PCE at VSTORE 2.0 V

PCE is taken at the product's 5 nA bias. The tracked setting is decided as the pce bench decides it, with VMON at 500 nA against the 500 nA pair, from S6 and from S3, and the worse start is listed. `results/model_sweeps.csv` holds every setting from -22 to 0 dBm in 0.5 dB steps at VSTORE 1.6, 2.0 and 2.4 V, and `doc/model_pce.png` plots it.

![PCE curves](../doc/model_pce.png)

| Input (dBm) | 6 stages (%) | 4 stages (%) | 3 stages (%) | Tracked | Tracked (%) |
|---|---|---|---|---|---|
| -22 | 0.10 | 0.01 | 0.00 | 6 | 0.10 |
| -20 | 0.31 | 0.04 | 0.01 | 6 | 0.31 |
| -18 | 1.40 | 0.18 | 0.04 | 6 | 1.40 |
| -16 | 6.19 | 1.35 | 0.33 | 6 | 6.19 |
| -14 | 14.05 | 8.27 | 3.86 | 6 | 14.05 |
| -12 | 19.49 | 18.51 | 16.56 | 6 | 19.49 |
| -10 | 21.51 | 24.56 | 27.42 | 4 | 24.56 |
| -8 | 21.15 | 26.31 | 32.14 | 3 | 32.14 |
| -6 | 19.46 | 25.35 | 32.43 | 3 | 32.43 |
| -4 | 17.16 | 22.97 | 30.22 | 3 | 30.22 |
| -2 | 14.72 | 20.04 | 26.84 | 3 | 26.84 |
| 0 | 12.38 | 17.05 | 23.12 | 3 | 23.12 |

## VMON at 5 nA against make thresholds

make thresholds recorded VMON at 5 nA in every setting at the typical crossovers (`results/thresholds.csv`). The model's VMON there is interpolated in its 0.5 dB sweep. Note that the model's 5 nA level is carried down from its 50 and 500 nA fit by the diode law.

| VSTORE (V) | Crossover | Power (dBm) | Stages | Transistors (V) | Model (V) | Model less transistors (mV) |
|---|---|---|---|---|---|---|
| 1.6 | low | -12.87 | 6 | 1.4697 | 1.5993 | +129.6 |
| 1.6 | low | -12.87 | 4 | 1.4643 | 1.5778 | +113.5 |
| 1.6 | low | -12.87 | 3 | 1.5691 | 1.6756 | +106.5 |
| 1.6 | high | -12.53 | 6 | 1.4945 | 1.6183 | +123.8 |
| 1.6 | high | -12.53 | 4 | 1.4947 | 1.6059 | +111.2 |
| 1.6 | high | -12.53 | 3 | 1.6019 | 1.7076 | +105.7 |
| 2 | low | -11.57 | 6 | 1.7219 | 1.8609 | +139.0 |
| 2 | low | -11.57 | 4 | 1.7305 | 1.8415 | +111.0 |
| 2 | low | -11.57 | 3 | 1.8928 | 1.9977 | +104.9 |
| 2 | high | -11.34 | 6 | 1.7371 | 1.8728 | +135.7 |
| 2 | high | -11.34 | 4 | 1.7505 | 1.8594 | +108.9 |
| 2 | high | -11.34 | 3 | 1.9139 | 2.0176 | +103.7 |
| 2.4 | low | -10.53 | 6 | 1.9641 | 2.1088 | +144.7 |
| 2.4 | low | -10.53 | 4 | 1.9797 | 2.0881 | +108.4 |
| 2.4 | low | -10.53 | 3 | 2.1977 | 2.3023 | +104.6 |
| 2.4 | high | -10.20 | 6 | 1.9853 | 2.1254 | +140.1 |
| 2.4 | high | -10.20 | 4 | 2.0082 | 2.1135 | +105.3 |
| 2.4 | high | -10.20 | 3 | 2.2277 | 2.3296 | +101.9 |


## Charge record

![charge record](../doc/model_charge.png)

A 10 uF storage capacitor is charged from 1.6 to 2.4 V at -10 dBm in 0.592 s, with the model's PCE at 5 nA. The setting follows the state table from reset (S6) as VSTORE rises: 3 stages from 1.600 V.

