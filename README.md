# Caspar-TIA

Caspar-TIA is the timing channel of a thin-LGAD pixel readout ASIC in SKY130 at 1.8 V. A shunt-feedback common-source TIA with a cascoded nfet_01v8 input converts the sensor current into a voltage, a native source follower buffers it, and an AC-coupled, resistor-loaded common-source stage with a gain of about two drives the 100 fF input of a later discriminator. Three res_high_po feedback legs of 5, 15 and 30 kohm are enabled by static gain bits, and one cap_mim_m3_1 capacitor across them holds the loop damping from 0.5 to 3.8 pF of detector capacitance. The 5 kohm setting is the timing setting. A cascode current-mirror bias derives every bias from a 20 uA reference.

A leading-edge discriminator, tia_disc, turns `out` into a CMOS pulse `hit` whose leading edge is the time of arrival and whose width is the time over threshold (ToT). An offset-cancelling loop takes its threshold from the channel's own baseline, and the threshold is (code + 1) units of 1 uA through one res_high_po unit of the feedback legs, set by four static bits. The channel level tia_channel_le joins the channel's open level and the discriminator in one netlist.

## 1 Block diagram

```
           g0 g1 g2
              |
         +----+--- Rf legs 5k/15k/30k, Cf ---+
         |                                   |
  in ----+-- gate --[ M1 + cascode M2, load M3 ]-+-- tia_out --[ follower ]-- fol_out --||-- gain stage -- out
  (sensor, Cdet)                                                                       2 pF  |     |      (100 fF)
                                                                                           200 k  vddg: 30 ohm from vdd,
  iref --[ tia_bias ]-- vbp, vcas (core)   vbf (follower)   vbg (replica in the gain stage) --+     100 pF to vss

  vdd --[ tia_decap: 5.6 ohm, 100 pF ]-- vss
```

The sensor draws current out of `in`, so `tia_out` rises and `out` falls from a baseline near vdd - 0.7 V. A peak is the size of that excursion from the quiescent baseline.

The gain stage is class A, so its signal current would flow through the bond wires and come back into every channel's input through the detectors, which return to the package ground. Its load therefore hangs from a local node `vddg`, fed from vdd through 30 ohm of metal1 and held by 100 pF to vss beside the stage, so each pulse's current closes there. Each channel also carries 100 pF of decoupling behind 5.6 ohm (tia_decap), so that two channels on one pair of bond wires damp their resonance with the wires to a Q near 1. The stage's replica sits beside its gain device and takes 120 uA from the bias.

## 2 Ports

The channel subcircuit `tia_channel` (cells/tia_channel.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| in | input | sensor node, DC set near the input device's Vgs |
| out | output | discriminator input, a negative-going pulse |
| g0, g1, g2 | input | static gain bits at CMOS levels, 1 enables the 5, 15 or 30 kohm leg |
| iref | input | 20 uA reference current, sunk by the channel |
| vdd, vss | supply | 1.7 to 1.9 V, and ground |

The channel with its discriminator, `tia_channel_le` (cells/tia_channel_le.spice), adds the ports below to those of tia_channel. Its `out` is the discriminator's input, brought out for observation.

| Port | Direction | Function |
|---|---|---|
| hit | output | high while `out` is more than the threshold below its baseline, at vddd levels |
| t0, t1, t2, t3 | input | static threshold bits at CMOS levels, code = t3 t2 t1 t0 |
| vddd | supply | supply of the discriminator's output stage, 1.7 to 1.9 V |

At least one gain bit must be set, since code 000 leaves the loop with no DC path. The bits are static. After a change of code `out` settles in about 1.5 us, but the discriminator's threshold does not, so hits may be used only once it has settled (doc/datasheet.rst, section 6.2).

The same file holds `tia_channel_open`, which contains every block and wire load with `in` and `gate` as separate ports. tia_channel joins the two on top of it, and the stability bench opens the loop there, so every bench sees the same wiring. `tia_channel_open` also brings out `vbd`, the discriminator's 20 uA bias from tia_bias. tia_channel ends it in the discriminator's own bias diode (nfet_01v8, twenty 0.5/8 um fingers), so every row, power included, sees that leg in use.

## 3 Results

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -30 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low). Every figure is on 10 fC and 1.8 pF on the 5 kohm setting unless its row says otherwise. The jitter is an estimate, the output `.noise` RMS from 1 MHz to 5 GHz over the transient slope at 30% of the peak.

### 3.1 Channel on five drawn blocks

The figures below come from the sign-off run of signoff/caspar_tia.toml (`make signoff`), which simulates all five blocks (tia_bias, tia_core, tia_follower, tia_gain and tia_decap) extracted from their layouts with capacitance only. The rows charge gain, its mismatch samples, rise and jitter are also held in signoff/caspar_tia_core.toml, which is described in section 3.4.

| Figure | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 7.94 | 8.71 | 7.20 | at least 6 | met |
| Charge gain, lowest of 10 mismatch samples (mV/fC) | 7.82 | 8.58 | 7.10 | at least 6 | met |
| Peak change, 0.5 to 3.8 pF (%) | 18.5 | 17.0 | 21.0 | at most 30 | met |
| 10-90% rise on 3.8 pF (ns) | 0.67 | 0.68 | 0.65 | at most 2.0 | met |
| Jitter estimate (ps) | 12.8 | 10.6 | 15.2 | at most 30, stretch 20 | met |
| Output noise, 1 MHz to 5 GHz (mV rms) | 1.44 | 1.28 | 1.58 | | |
| Slope at 30% of peak (mV/ns) | 113 | 120 | 104 | | |
| Linearity, 3, 10, 20 and 40 fC (%) | 0.59 | 1.23 | 2.01 | at most 5 | met |
| Overshoot, worst of 0.5 and 3.8 pF on codes 1 and 4 (%) | 3.10 | 1.97 | 4.46 | at most 15 | met |
| Supply power (mW) | 5.19 | | | at most 5.5 at tt | met |
| Pulse train repeat error (%) | 1.32 | 1.18 | 1.51 | 3 at tt, 5 | met |
| Phase margin, worst of 0.5 and 3.8 pF on codes 1, 4 and 7 (deg) | 62.8 | 65.1 | 60.6 | at least 45 | met |
| Start-up settling of `out` on tia_channel (us) | 2.41 | 3.38 | 1.34 | at most 5 | met |
| Model peak error against the transistors, 0.5, 1.8 and 3.8 pF (%) | 0.67 | 0.74 | 0.76 | at most 10 | met |
| Model 30% crossing against the transistors, worst of 0.5, 1.8 and 3.8 pF (ps) | 10.4 | 11.1 | 9.7 | at most 20 | met |
| Model 10-90% rise against the transistors, worst of the three (%) | 0.55 | 0.62 | 0.45 | at most 5 | met |
| Model linearity, full 3 to 40 fC sweep (%) | 1.15 | 1.20 | 2.75 | at most 5 | met |
| Model time walk, 30% CFD over the Landau charge set (ps) | 0.65 | 0.69 | 1.52 | | |
| Model jitter, 30% CFD over the Landau charge set (ps) | 11.8 | 9.56 | 14.0 | | |
| Package: overshoot, 0.5 and 3.8 pF, codes 1 and 4 (%) | 4.09 | 2.89 | 5.53 | at most 15 | met |
| Package: peak change, 0.5 to 3.8 pF (%) | 18.2 | 16.7 | 20.8 | at most 30 | met |
| Package: 10 fC peak against an ideal supply (%) | 0.39 | 0.43 | 0.39 | at most 3 | met |
| Package: crosstalk, 40 fC on 1.8 pF, 1 nH (%) | 0.63 | 0.61 | 0.66 | at most 1 | met |
| Package: crosstalk, 3 nH (%) | 1.01 | 0.95 | 1.10 | | |
| Baseline spread of `out`, sigma of 10 mismatch samples (mV) | 18.8 | 21.4 | 16.9 | at most 10 | open |

The start-up row holds `out` on tia_channel. On tia_channel_le, `hit` can be high for microseconds after power-up, or after the supply or the reference returns, while the offset loop settles. At ss_cold with a 1 us ramp it is still not quiet 5 us after the ramp, so hits are valid only once the loop has settled.

The sign-off run measures power at tt alone, as its row asks. The power at ss_cold and ff_hot comes from `make power-corners`, a bench run of the power bench at the three corners on the same netlists (section 3.5). The model lines come from the behavioural model (model/tia_model.sv), whose parameters the model bench fits at each corner from block runs in the same configuration, at the corner's own supply. They are from `make disc-model`, a run of the model bench alone at the three corners on the same netlists, made after the model gained its comparator and its four-pole loop. Its pulses are compared with transistor pulses that it never fits, and the model_crossing and model_rise rows are the project's own, as are the package rows and the baseline spread (section 3.7).

The baseline spread misses its 10 mV and stands on signoff/pending. Three replicas at the same current density all missed, because the bias chain's current spread and the gain device and resistors leave more than 10 mV even with a perfect replica (doc/design_notes.rst, section 9.4). With it open, the sign-off of signoff/caspar_tia.toml ends in SIGNOFF OPEN. doc/datasheet.rst gives every figure of this section with its run.

### 3.2 Discriminator

The discriminator's rows are the project's own, in signoff/caspar_tia.toml, at threshold code 4 and gain code 1 on 1.8 pF. The figures below come from `make disc-runs`, recorded runs of the discriminator's benches and of the model at the three corners, in which tia_disc is its schematic and every other block is extracted from its layout. The sign-off run judges the same rows.

| Figure | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|
| Leading-edge jitter estimate, 10 fC (ps) | 13.0 | 10.4 | 16.6 | at most 30, stretch 20 | met, stretch missed at ff_hot |
| Threshold, code 4 (mV) | 12.9 | 13.0 | 13.3 | | |
| Threshold spread, sigma of 30 mismatch samples (fC) | 0.085 | 0.068 | 0.116 | at most 0.2 | met |
| Lowest threshold at 100 Hz of noise hits, Rice's estimate (fC) | 0.75 | 0.59 | 0.97 | at most 2 | met |
| Smallest ToT ratio of neighbouring charges, 3 to 40 fC | 1.062 | 1.077 | 1.053 | at least 1.05 | met |
| Wrong hit counts at 0, 3 and 40 fC | 0 | 0 | 0 | 0 | met |
| Wrong hit counts in the package at 0, 3, 40 and 200 fC | 0 | 0 | 0 | 0 | met |
| Input capacitance at `out`, 300 MHz (fF) | 29.8 | 30.1 | 29.2 | at most 100 | met |
| Supply power with the bias leg (mW) | 0.436 | 0.399 | 0.471 | at most 0.7 at tt | met |
| Walk of the leading edge, 3 to 40 fC (ps) | 693 | 612 | 817 | | |
| Walk after the model's ToT correction, Landau set (ps rms) | 0.008 | 0.004 | 0.017 | at most 10 | met |
| Model's correction on the transistor hits at 3, 10, 20, 40 fC (ps) | 7.7 | 2.3 | 10.9 | at most 20 | met |

The jitter estimate reads low: with its noise and slope taken at one node, the stretch goal is missed at ff_hot (doc/datasheet.rst, section 10.2). The wrong hit counts hold on 1.8 pF with vddd equal to vdd, and a sensor pulse needs more charge to give a hit than the slow ramp that measures the threshold (section 10.3 there).

The walk rows come from `make disc-model`. The model's correction has the shape of the model's own noiseless charge scan, with an offset and a scale fitted on one Landau seed and judged on another, so its residual on the Landau set is close to zero. The row that tests it applies it to the transistor hits, where it leaves 2 to 11 ps (doc/design_notes.rst, section 10.7). doc/datasheet.rst (section 10) gives the threshold against the code at every corner, the hit timing and ToT against charge, the noise-hit rate against threshold and an application note on the correction.

### 3.3 Design targets on the schematic

The schematic was closed with margin for the layout before the core was drawn. The targets below are design targets, tighter than the rows. The figures come from bench runs with `--schematic` made when the core was closed (doc/design_notes.rst, section 2.4), which simulate all four blocks as schematics.

| Figure | Target | Row limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Peak change, 0.5 to 3.8 pF (%) | at most 25 at ff_hot | 30 | 17.3 | 15.8 | 19.8 |
| Charge gain, every mismatch sample (mV/fC) | at least 6.5 at ff_hot | 6 | 8.34 | 9.12 | 7.57 |
| Linearity, 3 to 40 fC (%) | at most 4 | 5 | 0.51 | 1.62 | 2.14 |
| Phase margin, worst case (deg) | at least 55 | 45 | 66.4 | 68.4 | 63.4 |
| Supply power (mW) | at most 5.3 at tt | 5.5 | 5.05 | | |

Every target is met. Against those schematic runs the channel with every block drawn (section 3.1), its gain stage on the local supply and its larger replica, has about 6% less charge gain on the lowest mismatch sample and 1.2 points more peak change at ff_hot.

### 3.4 Drawn blocks

Every block is drawn by a Magic Tcl script in layout/, with the kit's device generators and the drawing procedures of layout/draw.tcl. Each has a configuration of kind analog of its own with zero DRC errors and an LVS match in the sign-off run. The table below gives each block's area and its row, from that run.

| Block | Script | Area (um2) | Configuration | Row on the extracted block | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tia_core | layout/tia_core.tcl | 2888 | signoff/caspar_tia_core.toml | charge gain, lowest of 10 mismatch samples (mV/fC) | 7.96 | 8.75 | 7.22 |
| tia_bias | layout/tia_bias.tcl | 8831 | signoff/caspar_tia_bias.toml | start-up settling (us) | 2.28 | 3.22 | 1.25 |
| tia_follower | layout/tia_follower.tcl | 129 | signoff/caspar_tia_follower.toml | charge gain (mV/fC) | 8.43 | 9.20 | 7.66 |
| tia_gain | layout/tia_gain.tcl | 23334 | signoff/caspar_tia_gain.toml | linearity, 3 to 40 fC (%) | 0.55 | 1.38 | 2.04 |
| tia_decap | layout/tia_decap.tcl | 17920 | signoff/caspar_tia_decap.toml | crosstalk, 40 fC, two channels in the package (%) | 0.72 | 0.69 | 0.76 |

In caspar_tia_core.toml the other blocks are schematics, and it also holds the charge gain (7.35 mV/fC at ff_hot), rise (0.67 ns at worst) and jitter (15.6 ps at worst) rows that the specification asks on an extracted layout. The other configurations simulate only their own block extracted.

- tia_core holds the input device in 80 fingers with an end dummy each side, contacted at both gate ends by its own rows of poly contacts, and the twenty 2.5 kohm units in one row, each leg symmetric about the centre with a dummy at each end.
- tia_bias holds the pfet mirror sources and their lvt cascodes in twelve interdigitated columns (dummy, three gain, follower, master, cascode bias, three gain, discriminator bias, dummy), so the master sits at the centroid of the gain stage's six units, and the nfet units on `vbn` ordered dummy, load, reference, sink, load, dummy. A metal1 vdd bus along the pfet row meets every ring line, and a metal1 vss bus runs under the nfet row, so no DC current flows in a guard ring's local interconnect. The two 5 pF MOS capacitors on `vcas` and `vbp` fill most of its area.
- tia_follower holds the native follower above its sink, with the generator's thick-oxide and native layers, both gates contacted at both ends.
- tia_gain holds the gain device in 20 fingers with end dummies, its gates contacted at both ends, and its replica in two halves of two fingers mirrored about it, each in its own isolated p-well inside one deep n-well tied to vdd. RS, RL and the replica's degeneration share one row of 2.85 x 3.3 um units with a dummy at each end and a common centroid. The two 1 pF MIMs, the ten 20 kohm gate-bias units, the 30 ohm metal1 supply resistor (four 46 um runs in series) and the four 25 pF MOS units of the local supply complete it.
- tia_decap holds four 25 pF MOS units on shared ring lines and the 5.6 ohm metal1 damping resistor beside them, with interleaved metal2 and metal3 combs. The wiring adds about 0.5 ohm to the damping by hand estimate.

Every main current path is stated in its block's script with its worst-corner current. `make current-paths` reads each GDS with the klayout module and holds each stated section's drawn width and each via box's cut count to the kit's DC ratings at 90 C, which it reads from the kit's technology LEF (metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via1 0.29 mA a cut, via2 and via3 0.48 mA a cut, mcon 0.36 mA a cut). The busiest path is the 1.82 mA of the core (ff_hot, quiescent bench), whose most used section is at 59% of its rating, and the gain stage's via2 exits from its source and drain straps are at 73%. The decoupling carries no DC current, so its feeds are stated at 0.3 mA, above the largest change of a bond wire's current in a 40 fC pulse. Local interconnect has no rating in the LEF, so the short li1 runs inside the generated devices are not checked.

![tia_core layout](doc/tia_core_layout.png)

![tia_bias layout](doc/tia_bias_layout.png)

![tia_follower layout](doc/tia_follower_layout.png)

![tia_gain layout](doc/tia_gain_layout.png)

![tia_decap layout](doc/tia_decap_layout.png)

The plots are generated by doc/plot_layout.py (`make plot`).

The wire loads in cells/tia_channel.spice stand only for the routes between blocks, which no layout draws yet, and for the input bump. They are the input bump and its route (25 fF), the bias lines from tia_bias to the core (20 fF each on `vbp` and `vcas`), to the follower and gain stage (10 fF each on `vbf` and `vbg`) and to the discriminator (10 fF on `vbd`), `tia_out` from the core's pin to the follower (5 fF), `fol_out` to the gain stage (10 fF) and `out` to the discriminator input (15 fF). Each block's own wiring comes from its extraction.

### 3.5 Crossings, overload and gain-code change

The runs outside CI are recorded in doc/crossings.rst (six crossings of process, supply, temperature and passives, and typical process at -30 and 85 C, with every block extracted and tia_disc as its schematic) and in section 6 of doc/design_notes.rst. No row of the specification misses at a crossing. The discriminator's tot_rising misses at two: 1.039 at ss, -30 C and 1.7 V, and 1.012 there with low passives, where the gain stage's swing limits the 40 fC pulse, so the ToT hardly grows from 20 to 40 fC. At typical process the threshold at code 4 is 12.6 mV at -30 C and 13.0 mV at 85 C (1.47 and 1.69 fC, because the charge gain falls with temperature). The lowest charge gain is 7.43 mV/fC and the largest peak change 21.6%, both at ff, 85 C and 1.7 V, and the lowest phase margin 57.1 degrees at ss, -30 C and 1.7 V with low passives. A 200 fC hit recovers to within 1% of a 10 fC peak in 0.63 to 0.82 us, and a change of gain code settles `out` in at most 1.44 us. The supply power is 4.84 mW at ss_cold and 5.59 mW at ff_hot (`make power-corners`); the power row holds at tt and 1.8 V alone, where it is 5.19 mW. Each code's linear charge range (`make code-ranges`) and the crosstalk against the bond wire's inductance (`make package-sweep`) are in doc/datasheet.rst.

### 3.6 Planted faults

Five planted faults stand in tests/faults/ as patches that signoff applies to a copy of the project. Each is caught in the sign-off run (`make signoff`), as listed below.

| Fault | Slip | Caught by |
|---|---|---|
| cf_side_doubled | Cf drawn with twice its side, in schematic and layout | charge_gain, 4.12 to 4.33 mV/fC at the three corners |
| gain_bias_leg_short | the gain stage's leg of the bias drawn with four units instead of six, in schematic and layout | linearity_sweep on the model, 5.96 to 8.20% at the three corners |
| gain_load_on_vdd | the gain stage's load fed from vdd instead of its local node, in schematic and layout | crosstalk, 2.29 to 2.83% at the three corners |
| switch_on_outer_unit | each switch drawn to the outer unit of its leg's left half instead of the inner one | LVS of tia_core (signoff/caspar_tia_core.toml) |
| disc_loop_sense_crossed | the discriminator's loop senses the preamplifier's two outputs crossed, so it feeds back with the wrong sign | single_hit, 2 at the three corners (no hit at 3 or 40 fC), in a `signoff sim` run of the patched copy |

### 3.7 Package

Two plain decks model the package outside the IP: benches/package.sp (one channel) and benches/package_pair.sp (two channels on one pair of bond wires). Each supply comes through 0.2 ohm and 1 nH (the parameter `bond_inductance`) for every two channels, with 100 nF off the chip, and every sensor and detector capacitance returns to the package ground outside the bond wires. Their rows are in section 3.1. During a 40 fC pulse the current in each bond wire changes by 90 to 96 uA at the three corners (sign-off run), against 300 to 340 uA before the gain stage had its local supply. doc/datasheet.rst (section 9) gives the bench, the crosstalk against the bond wire's inductance and an application note on bond wires and the sensor's return, and doc/design_notes.rst (section 9) the figures before the local supply and the sizing runs.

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
| `make crossings` | runs the quiescent, pulse, cdet_sweep and stability benches and the discriminator's hit, jitter, threshold and package benches at the eight crossing corners and writes doc/crossings.rst from the run |
| `make overload` | runs 200 fC on 1.8 pF at tt, ss_cold and ff_hot and prints the recovery time |
| `make code-change` | steps the gain code through 1, 7, 4, 7, 2, 7 and 1 at tt, ss_cold and ff_hot and prints the settling after each change |
| `make gain-map` | runs the pulse bench over detector capacitance and gain code at tt, ss_cold and ff_hot into build/gain_map |
| `make power-corners` | runs the power bench at tt, ss_cold and ff_hot into build/power_corners |
| `make code-ranges` | runs the charge sweep (3 to 40 fC) on codes 1, 2, 4 and 7 at tt, ss_cold and ff_hot into build/code_ranges, for each code's linear charge range |
| `make package-sweep` | runs the two-channel package bench at 0.5, 1, 2 and 3 nH of bond wire at tt, ss_cold and ff_hot into build/package_sweep |
| `make disc-runs` | runs the discriminator's benches and the model at tt, ss_cold and ff_hot, with the threshold spread's 30 samples, into build/disc |
| `make threshold-codes` | runs the threshold bench on every threshold code at tt, ss_cold and ff_hot into build/threshold_codes |
| `make plots` | writes the datasheet's tables and plots in doc/ from the sign-off run in build/signoff, the gain map, the code ranges, the package sweep, the discriminator runs and the threshold codes |

The targets `crossings`, `overload` and `code-change` run outside CI on crossings/caspar_tia_crossings.toml, which includes the sign-off configuration and adds the crossing corners and the quiescent, overload and code_change benches. They take a few minutes at most with `JOBS=2`. `make gain-map` also runs outside CI, in about five minutes with `JOBS=2`.

## 5 Files

The design files are listed below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (tia_bias, tia_core, tia_follower, tia_gain, tia_decap, tia_disc), the channel tia_channel and the channel with its discriminator tia_channel_le |
| benches/ | ngspice decks of the benches, the shared bench fixture, measure.py and disc_measure.py, which take the figures from their waveforms, and model.py with the model's block-run decks |
| model/ | the real-number channel model and its Icarus run (SystemVerilog), and fit.py, which fits its parameters and its timing statistics |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| layout/ | the Magic Tcl scripts of tia_core, tia_bias, tia_follower, tia_gain and tia_decap, the drawing procedures they share (draw.tcl), and current_paths.py, which holds their current paths to the kit's ratings |
| crossings/ | the configuration of the runs outside CI and the script that writes doc/crossings.rst |
| tests/ | tests of measure.py, the model and its fits, the current-path check and the document scripts, their cases, and the planted faults in tests/faults/ |
| doc/ | datasheet with its generated tables and plots and their scripts, design review record, design notes, the generated record of the crossing corners, and the layout plots with their script |
