# Caspar-TIA

Caspar-TIA is the timing channel of a thin-LGAD pixel readout ASIC in SKY130 at 1.8 V. A shunt-feedback common-source TIA with a cascoded nfet_01v8 input converts the sensor current into a voltage, a native source follower buffers it, and an AC-coupled, resistor-loaded common-source stage with a gain of about two drives the 100 fF input of a later discriminator. Three res_high_po feedback legs of 5, 15 and 30 kohm are enabled by static gain bits, and one cap_mim_m3_1 capacitor across them holds the loop damping from 0.5 to 3.8 pF of detector capacitance. The 5 kohm setting is the timing setting. A cascode current-mirror bias derives every bias from a 20 uA reference.

## 1 Block diagram

```
           g0 g1 g2
              |
         +----+--- Rf legs 5k/15k/30k, Cf ---+
         |                                   |
  in ----+-- gate --[ M1 + cascode M2, load M3 ]-+-- tia_out --[ follower ]-- fol_out --||-- gain stage -- out
  (sensor, Cdet)                                                                       2 pF  |            (100 fF)
                                                                                           200 k
  iref --[ tia_bias ]-- vbp, vcas (core)   vbf (follower)   vbg (gain stage) --------------+
```

The sensor draws current out of `in`, so `tia_out` rises and `out` falls from a baseline near vdd - 0.7 V. A peak is the size of that excursion from the quiescent baseline.

## 2 Ports

The channel subcircuit `tia_channel` (cells/tia_channel.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| in | input | sensor node, DC set near the input device's Vgs |
| out | output | discriminator input, a negative-going pulse |
| g0, g1, g2 | input | static gain bits at CMOS levels, 1 enables the 5, 15 or 30 kohm leg |
| iref | input | 20 uA reference current, sunk by the channel |
| vdd, vss | supply | 1.7 to 1.9 V, and ground |

At least one gain bit must be set, since code 000 leaves the loop with no DC path.

## 3 Results

The figures below come from `signoff run signoff/caspar_tia.toml` on the schematics of all four blocks (no layout is extracted yet), on 10 fC and 1.8 pF on the 5 kohm setting unless the row says otherwise. The rows marked open stand on the pending list (signoff/pending).

| Figure | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 7.95 | 9.15 | 6.51 | at least 6 | met |
| Charge gain, lowest of 10 mismatch samples (mV/fC) | 7.84 | 9.02 | 6.42 | at least 6 | met |
| Peak change, 0.5 to 3.8 pF (%) | 20.3 | 17.0 | 28.6 | at most 30 | met |
| 10-90% rise on 3.8 pF (ns) | 0.66 | 0.67 | 0.66 | at most 2.0 | met |
| Jitter estimate (ps) | 11.6 | 9.4 | 14.8 | at most 30, stretch 20 | met |
| Output noise, 1 MHz to 5 GHz (mV rms) | 1.33 | | | | |
| Slope at 30% of peak (mV/ns) | 115 | | | | |
| Linearity, 3 to 40 fC (%) | 1.27 | 5.24 | 0.85 | at most 5 | open at ss_cold |
| Overshoot, worst of 0.5 and 3.8 pF on codes 1 and 4 (%) | 4.49 | 3.51 | 3.14 | at most 15 | met |
| Supply power (mW) | 4.98 | | | at most 5.5 at tt | met |
| Pulse train repeat error (%) | 1.17 | 1.04 | 1.43 | 3 at tt, 5 | met |
| Phase margin, worst of 0.5 and 3.8 pF on codes 1, 4 and 7 (deg) | 61.4 | 63.2 | 59.5 | at least 45 | met |
| Start-up settling (us) | 2.43 | 3.44 | 1.34 | at most 5 | met |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -30 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low). The jitter is an estimate, the output `.noise` RMS over the transient slope at 30% of the peak. The behavioural model and the drawn core are not built yet, so the model rows and every figure on the extracted layout are open.

## 4 Use

The project needs the sign-off command `signoff`, installed on the design machines and in CI. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on the pending list. The other tools are ngspice, Magic, Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`. The layout plot needs a Python with the klayout module, named by `PYTHON_EXE`.

| Command | Does |
|---|---|
| `make pulse` | runs the pulse bench at the typical corner and prints its figures |
| `make check` | runs the measurement tests and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=jitter CORNER=ff_hot` | runs one bench at one corner |
| `make layout` | draws tia_core with Magic into build/gds/tia_core.gds |
| `make plot` | draws doc/tia_core_layout.png from that layout |
| `make crossings` | runs the quiescent, pulse, cdet_sweep and stability benches at the six crossing corners and writes doc/crossings.rst from the run |
| `make overload` | runs 200 fC on 1.8 pF at tt, ss_cold and ff_hot and prints the recovery time |
| `make code-change` | steps the gain code through 1, 7, 4, 7, 2, 7 and 1 at tt, ss_cold and ff_hot and prints the settling after each change |

The last three targets run outside CI on crossings/caspar_tia_crossings.toml, which includes the sign-off configuration and adds the crossing corners and the quiescent, overload and code_change benches. They take a few minutes at most with `JOBS=2`.

## 5 Files

The design files are listed below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (tia_bias, tia_core, tia_follower, tia_gain) and the channel tia_channel |
| benches/ | ngspice decks of the benches, the shared bench fixture and measure.py, which takes the figures from their waveforms |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| layout/ | the Magic Tcl script that draws tia_core |
| crossings/ | the configuration of the runs outside CI and the script that writes doc/crossings.rst |
| tests/ | tests of measure.py and of the crossing record script, their cases, and the planted faults in tests/faults/ |
| doc/ | design review record, design notes, the generated record of the crossing corners, and the layout plot with its script |
