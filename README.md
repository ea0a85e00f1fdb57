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

At least one gain bit must be set, since code 000 leaves the loop with no DC path. The bits are static, and a change of code needs about 1.5 us to settle (doc/design_notes.rst, section 6.2).

The same file holds `tia_channel_open`, which contains every block and wire load with `in` and `gate` as separate ports. tia_channel joins the two on top of it, and the stability bench opens the loop there, so every bench sees the same wiring.

## 3 Results

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -30 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low). Every figure is on 10 fC and 1.8 pF on the 5 kohm setting unless its row says otherwise. The jitter is an estimate, the output `.noise` RMS from 1 MHz to 5 GHz over the transient slope at 30% of the peak.

### 3.1 Channel on the drawn core

The figures below come from bench runs of every bench of signoff/caspar_tia.toml at the three corners (`signoff sim signoff/caspar_tia.toml pulse cdet_sweep jitter linearity power train stability startup --corner tt,ss_cold,ff_hot`), which simulate tia_core extracted from its layout (capacitance only) and the bias, follower and gain stage as schematics. signoff prints these rows as "on the schematic" because three blocks stay schematics. The rows charge gain, its mismatch samples, rise and jitter are the same runs in signoff/caspar_tia_core.toml, where signoff prints them as extracted.

| Figure | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 8.08 | 8.88 | 7.32 | at least 6 | met |
| Charge gain, lowest of 10 mismatch samples (mV/fC) | 7.93 | 8.71 | 7.18 | at least 6 | met |
| Peak change, 0.5 to 3.8 pF (%) | 18.6 | 17.0 | 21.2 | at most 30 | met |
| 10-90% rise on 3.8 pF (ns) | 0.66 | 0.67 | 0.64 | at most 2.0 | met |
| Jitter estimate (ps) | 13.0 | 10.8 | 15.5 | at most 30, stretch 20 | met |
| Output noise, 1 MHz to 5 GHz (mV rms) | 1.52 | 1.35 | 1.67 | | |
| Slope at 30% of peak (mV/ns) | 116 | 125 | 107 | | |
| Linearity, 3, 10, 20 and 40 fC (%) | 0.56 | 1.45 | 2.12 | at most 5 | met |
| Overshoot, worst of 0.5 and 3.8 pF on codes 1 and 4 (%) | 3.56 | 2.40 | 4.96 | at most 15 | met |
| Supply power (mW) | 5.05 | 4.73 | 5.41 | at most 5.5 at tt | met |
| Pulse train repeat error (%) | 1.32 | 1.19 | 1.52 | 3 at tt, 5 | met |
| Phase margin, worst of 0.5 and 3.8 pF on codes 1, 4 and 7 (deg) | 63.4 | 65.8 | 61.2 | at least 45 | met |
| Start-up settling (us) | 2.24 | 3.22 | 1.08 | at most 5 | met |
| Model peak error against the transistors, 0.5, 1.8 and 3.8 pF (%) | 0.96 | 0.86 | 1.04 | at most 10 | met |
| Model linearity, full 3 to 40 fC sweep (%) | 1.44 | 0.17 | 3.16 | at most 5 | met |
| Model time walk, 30% CFD over the Landau charge set (ps) | 0.83 | 0.10 | 1.79 | | |
| Model jitter, 30% CFD over the Landau charge set (ps) | 12.3 | 10.3 | 14.7 | | |

The last four lines come from the behavioural model (model/tia_model.sv), whose parameters the model bench fits at each corner from block runs in the same configuration. Its peaks are compared with transistor pulses that it never fits. doc/datasheet.rst describes the model and gives every figure of this section with its run, and the sign-off run (`make signoff`) reproduces this table.

### 3.2 Design targets on the schematic

The schematic was closed with margin for the layout before the core was drawn. The targets below are design targets, tighter than the rows, and the figures come from the same bench runs with `--schematic`, which simulate all four blocks as schematics.

| Figure | Target | Row limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Peak change, 0.5 to 3.8 pF (%) | at most 25 at ff_hot | 30 | 17.3 | 15.8 | 19.8 |
| Charge gain, every mismatch sample (mV/fC) | at least 6.5 at ff_hot | 6 | 8.34 | 9.12 | 7.57 |
| Linearity, 3 to 40 fC (%) | at most 4 | 5 | 0.51 | 1.62 | 2.14 |
| Phase margin, worst case (deg) | at least 55 | 45 | 66.4 | 68.4 | 63.4 |
| Supply power (mW) | at most 5.3 at tt | 5.5 | 5.05 | | |

Every target is met. The layout costs about 4% of charge gain and 1.3 points of peak change at ff_hot.

### 3.3 Drawn core

tia_core is drawn by layout/tia_core.tcl with the kit's device generators in Magic. Its outline is about 51.7 by 54.5 um (2815 um2 by signoff's figure), with zero DRC errors and an LVS match in the sign-off run of signoff/caspar_tia_core.toml (`make signoff`). Its extraction adds 36.5 fF of wiring at `tia_out`, 36.1 fF at `in` and 38.0 fF at `gate`. The input device has 80 fingers with a dummy at each end, and the twenty 2.5 kohm units lie in one row, each leg symmetric about the centre with the 5 kohm leg in the middle and a dummy unit at each end.

![tia_core layout](doc/tia_core_layout.png)

The plot is generated by doc/plot_layout.py (`make plot`).

The wire loads in cells/tia_channel.spice now stand only for routes between blocks, which no layout draws yet. The input bump and its route (25 fF), the bias lines from tia_bias to the core (20 fF each on `vbp` and `vcas`), the follower's and gain stage's bias lines (10 fF each), `fol_out` (10 fF) and `out` (15 fF) stay as they were. `tia_out` keeps 5 fF for the short route from the core's pin to the follower, since the core's own wiring on that net comes from its extraction.

### 3.4 Crossings, overload and gain-code change

The runs outside CI are recorded in doc/crossings.rst (six crossings of process, supply, temperature and passives, on the extracted core) and in section 6 of doc/design_notes.rst. No row misses at a crossing. The lowest charge gain is 7.56 mV/fC and the largest peak change 21.7%, both at ff, 85 C and 1.7 V. A 200 fC hit recovers to within 1% of a 10 fC peak in 0.61 to 0.79 us, and a change of gain code settles in at most 1.40 us.

### 3.5 Planted faults

Three planted faults stand in tests/faults/ as patches that signoff applies to a copy of the project. Each is caught in the sign-off run (`make signoff`), as listed below.

| Fault | Slip | Caught by |
|---|---|---|
| cf_side_doubled | Cf drawn with twice its side, in schematic and layout | charge_gain, 4.18 to 4.41 mV/fC |
| gain_bias_source_doubled | the gain stage's bias replica source drawn with twelve fingers instead of six | linearity_sweep on the model, 27.5 to 50.7% |
| switch_on_outer_unit | each switch drawn to the outer unit of its leg's left half instead of the inner one | LVS of tia_core (signoff/caspar_tia_core.toml) |

## 4 Use

The project needs the sign-off command `signoff`, installed on the design machines and in CI. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on the pending list. The other tools are ngspice, Icarus Verilog (`iverilog`, `vvp`) for the model, Magic, Netgen, Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`. The layout plot needs a Python with the klayout module, named by `PYTHON_EXE`, and the datasheet plots need matplotlib, which CI does not use. The channel has no logic, so there is no RTL, no logic bench and no OpenROAD flow.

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
| `make gain-map` | runs the pulse bench over detector capacitance and gain code at tt, ss_cold and ff_hot into build/gain_map |
| `make plots` | writes the datasheet's tables and plots in doc/ from the sign-off run in build/signoff and the gain map |

The targets `crossings`, `overload` and `code-change` run outside CI on crossings/caspar_tia_crossings.toml, which includes the sign-off configuration and adds the crossing corners and the quiescent, overload and code_change benches. They take a few minutes at most with `JOBS=2`. `make gain-map` also runs outside CI, in about five minutes with `JOBS=2`.

## 5 Files

The design files are listed below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (tia_bias, tia_core, tia_follower, tia_gain) and the channel tia_channel |
| benches/ | ngspice decks of the benches, the shared bench fixture, measure.py, which takes the figures from their waveforms, and model.py with the model's block-run decks |
| model/ | the real-number channel model and its Icarus run (SystemVerilog), and fit.py, which fits its parameters and its timing statistics |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| layout/ | the Magic Tcl script that draws tia_core |
| crossings/ | the configuration of the runs outside CI and the script that writes doc/crossings.rst |
| tests/ | tests of measure.py, the model and its fits, and the document scripts, their cases, and the planted faults in tests/faults/ |
| doc/ | datasheet with its generated tables and plots and their scripts, design review record, design notes, the generated record of the crossing corners, and the layout plot with its script |
