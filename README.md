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

### 3.1 Channel on three drawn blocks

The figures below come from the sign-off run of signoff/caspar_tia.toml (`make signoff`), which simulates tia_bias, tia_core and tia_follower extracted from their layouts (capacitance only) and tia_gain as a schematic. signoff prints these rows as "on the schematic" because tia_gain is not drawn yet. The rows charge gain, its mismatch samples, rise and jitter are also held in signoff/caspar_tia_core.toml, which is described in section 3.3.

| Figure | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 8.07 | 8.87 | 7.28 | at least 6 | met |
| Charge gain, lowest of 10 mismatch samples (mV/fC) | 7.94 | 8.74 | 7.17 | at least 6 | met |
| Peak change, 0.5 to 3.8 pF (%) | 18.8 | 17.2 | 21.4 | at most 30 | met |
| 10-90% rise on 3.8 pF (ns) | 0.66 | 0.68 | 0.65 | at most 2.0 | met |
| Jitter estimate (ps) | 12.9 | 10.7 | 15.4 | at most 30, stretch 20 | met |
| Output noise, 1 MHz to 5 GHz (mV rms) | 1.50 | 1.33 | 1.64 | | |
| Slope at 30% of peak (mV/ns) | 116 | 124 | 106 | | |
| Linearity, 3, 10, 20 and 40 fC (%) | 0.55 | 1.69 | 2.26 | at most 5 | met |
| Overshoot, worst of 0.5 and 3.8 pF on codes 1 and 4 (%) | 3.70 | 2.50 | 5.14 | at most 15 | met |
| Supply power (mW) | 5.05 | 4.73 | 5.41 | at most 5.5 at tt | met |
| Pulse train repeat error (%) | 1.33 | 1.19 | 1.53 | 3 at tt, 5 | met |
| Phase margin, worst of 0.5 and 3.8 pF on codes 1, 4 and 7 (deg) | 62.8 | 65.1 | 60.6 | at least 45 | met |
| Start-up settling (us) | 2.24 | 3.22 | 1.00 | at most 5 | met |
| Model peak error against the transistors, 0.5, 1.8 and 3.8 pF (%) | 0.91 | 0.84 | 1.01 | at most 10 | met |
| Model 30% crossing against the transistors, worst of 0.5, 1.8 and 3.8 pF (ps) | 14.6 | 12.6 | 15.5 | at most 20 | met |
| Model 10-90% rise against the transistors, worst of the three (%) | 3.01 | 2.87 | 3.05 | at most 5 | met |
| Model linearity, full 3 to 40 fC sweep (%) | 1.44 | 1.43 | 3.39 | at most 5 | met |
| Model time walk, 30% CFD over the Landau charge set (ps) | 0.84 | 0.86 | 1.92 | | |
| Model jitter, 30% CFD over the Landau charge set (ps) | 12.2 | 10.1 | 14.5 | | |

The sign-off run measures power at tt alone, as its row asks. The power at ss_cold and ff_hot comes from `make power-corners`, a bench run of the power bench at the three corners on the same netlists, which also gives 5.05 mW at tt. The model lines come from the behavioural model (model/tia_model.sv), whose parameters the model bench fits at each corner from block runs in the same configuration, at the corner's own supply. Its pulses are compared with transistor pulses that it never fits, and the model_crossing and model_rise rows are the project's own. doc/datasheet.rst gives every figure of this section with its run.

### 3.2 Design targets on the schematic

The schematic was closed with margin for the layout before the core was drawn. The targets below are design targets, tighter than the rows. The figures come from bench runs with `--schematic` made when the core was closed (doc/design_notes.rst, section 2.4), which simulate all four blocks as schematics.

| Figure | Target | Row limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Peak change, 0.5 to 3.8 pF (%) | at most 25 at ff_hot | 30 | 17.3 | 15.8 | 19.8 |
| Charge gain, every mismatch sample (mV/fC) | at least 6.5 at ff_hot | 6 | 8.34 | 9.12 | 7.57 |
| Linearity, 3 to 40 fC (%) | at most 4 | 5 | 0.51 | 1.62 | 2.14 |
| Phase margin, worst case (deg) | at least 55 | 45 | 66.4 | 68.4 | 63.4 |
| Supply power (mW) | at most 5.3 at tt | 5.5 | 5.05 | | |

Every target is met. Against those schematic runs the three drawn blocks cost about 4% of charge gain and 1.6 points of peak change at ff_hot.

### 3.3 Drawn blocks

Three blocks are drawn by Magic Tcl scripts in layout/, each with the kit's device generators and the drawing procedures of layout/draw.tcl. Each has a configuration of kind analog of its own with zero DRC errors and an LVS match in the sign-off run. The table below gives each block's outline and its row, from that run.

| Block | Script | Area (um2) | Configuration | Row on the extracted block | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tia_core | layout/tia_core.tcl | 2888 | signoff/caspar_tia_core.toml | charge gain, lowest of 10 mismatch samples (mV/fC) | 7.99 | 8.78 | 7.24 |
| tia_bias | layout/tia_bias.tcl | 8482 | signoff/caspar_tia_bias.toml | start-up settling (us) | 2.25 | 3.22 | 1.01 |
| tia_follower | layout/tia_follower.tcl | 129 | signoff/caspar_tia_follower.toml | charge gain (mV/fC) | 8.40 | 9.18 | 7.62 |

In caspar_tia_core.toml the other three blocks are schematics, and it also holds the charge gain (7.31 mV/fC at ff_hot), rise (0.67 ns at worst) and jitter (15.5 ps at worst) rows that the specification asks on an extracted layout. The configurations of the bias and the follower simulate only their own block extracted.

- tia_core holds the input device in 80 fingers with an end dummy each side, contacted at both gate ends by its own rows of poly contacts, and the twenty 2.5 kohm units in one row, each leg symmetric about the centre with a dummy at each end. Its extraction in the sign-off run adds 38.2 fF of wiring at `tia_out`, 36.5 fF at `in` and 40.9 fF at `gate`.
- tia_bias holds the pfet mirror sources and their lvt cascodes in columns ordered dummy, gain, follower, master, cascode bias, gain, gain, dummy, and the nfet units on `vbn` ordered dummy, load, reference, sink, load, dummy. The gain stage's replica sits in an isolated p-well in a deep n-well tied to vdd. The two 5 pF MOS capacitors on `vcas` and `vbp` fill most of its area.
- tia_follower holds the native follower above its sink, with the generator's thick-oxide and native layers, both gates contacted at both ends. Its extraction in the same run adds 4.6 fF at `tia_out` and 5.8 fF at `fol_out`.

Every main current path of the three blocks is stated in its script with its worst-corner current. `make current-paths` reads each GDS with the klayout module and holds each stated section's drawn width and each via box's cut count to the kit's DC ratings at 90 C, which it reads from the kit's technology LEF (metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via1 0.29 mA a cut, via2 and via3 0.48 mA a cut, mcon 0.36 mA a cut). The busiest path is the 1.82 mA of the core (ff_hot, quiescent bench), whose most used section is at 59% of its rating. Local interconnect has no rating in the LEF, so the short li1 runs inside the generated devices are not checked.

![tia_core layout](doc/tia_core_layout.png)

![tia_bias layout](doc/tia_bias_layout.png)

![tia_follower layout](doc/tia_follower_layout.png)

The plots are generated by doc/plot_layout.py (`make plot`).

The wire loads in cells/tia_channel.spice now stand only for the routes between blocks, which no layout draws yet, and for the input bump. They are the input bump and its route (25 fF), the bias lines from tia_bias to the core (20 fF each on `vbp` and `vcas`) and to the follower and gain stage (10 fF each on `vbf` and `vbg`), `tia_out` from the core's pin to the follower (5 fF), `fol_out` to the gain stage (10 fF) and `out` to the discriminator input (15 fF). Each block's own wiring comes from its extraction, and tia_gain, still a schematic, carries its estimated bottom-plate load.

### 3.4 Crossings, overload and gain-code change

The runs outside CI are recorded in doc/crossings.rst (six crossings of process, supply, temperature and passives, with tia_bias, tia_core and tia_follower extracted) and in section 6 of doc/design_notes.rst. No row misses at a crossing. The lowest charge gain is 7.53 mV/fC and the largest peak change 21.9%, both at ff, 85 C and 1.7 V. A 200 fC hit recovers to within 1% of a 10 fC peak in 0.61 to 0.79 us, and a change of gain code settles in at most 1.40 us.

### 3.5 Planted faults

Three planted faults stand in tests/faults/ as patches that signoff applies to a copy of the project. Each is caught in the sign-off run (`make signoff`), as listed below.

| Fault | Slip | Caught by |
|---|---|---|
| cf_side_doubled | Cf drawn with twice its side, in schematic and layout | charge_gain, 4.16 to 4.40 mV/fC at the three corners |
| gain_bias_leg_short | the gain stage's leg of the bias drawn with two units instead of three, in schematic and layout | linearity_sweep on the model, 5.55 to 9.20% at the three corners |
| switch_on_outer_unit | each switch drawn to the outer unit of its leg's left half instead of the inner one | LVS of tia_core (signoff/caspar_tia_core.toml) |

## 4 Use

The project needs the sign-off command `signoff`, installed on the design machines and in CI. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on the pending list. The other tools are ngspice, Icarus Verilog (`iverilog`, `vvp`) for the model, Magic, Netgen, Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`. The current-path check and its tests need the klayout module in `python3`, the layout plots need a Python with the klayout module named by `PYTHON_EXE`, and the datasheet plots need matplotlib, which CI does not use. The channel has no logic, so there is no RTL, no logic bench and no OpenROAD flow.

| Command | Does |
|---|---|
| `make pulse` | runs the pulse bench at the typical corner and prints its figures |
| `make check` | runs the tests, the current-path check and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=jitter CORNER=ff_hot` | runs one bench at one corner |
| `make layout` | draws every block script in layout/ with Magic into build/gds/ |
| `make current-paths` | holds the stated current paths of every drawn block to the kit's ratings |
| `make plot` | draws the layout plots doc/BLOCK_layout.png from those layouts |
| `make crossings` | runs the quiescent, pulse, cdet_sweep and stability benches at the six crossing corners and writes doc/crossings.rst from the run |
| `make overload` | runs 200 fC on 1.8 pF at tt, ss_cold and ff_hot and prints the recovery time |
| `make code-change` | steps the gain code through 1, 7, 4, 7, 2, 7 and 1 at tt, ss_cold and ff_hot and prints the settling after each change |
| `make gain-map` | runs the pulse bench over detector capacitance and gain code at tt, ss_cold and ff_hot into build/gain_map |
| `make power-corners` | runs the power bench at tt, ss_cold and ff_hot into build/power_corners |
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
| layout/ | the Magic Tcl scripts of tia_core, tia_bias and tia_follower, the drawing procedures they share (draw.tcl), and current_paths.py, which holds their current paths to the kit's ratings |
| crossings/ | the configuration of the runs outside CI and the script that writes doc/crossings.rst |
| tests/ | tests of measure.py, the model and its fits, the current-path check and the document scripts, their cases, and the planted faults in tests/faults/ |
| doc/ | datasheet with its generated tables and plots and their scripts, design review record, design notes, the generated record of the crossing corners, and the layout plots with their script |
