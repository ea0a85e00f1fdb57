* ------------------------------------------------------------------------------
* tia_channel_le.spice  timing channel with its leading-edge discriminator
* ------------------------------------------------------------------------------
.include tia_channel.spice
.include tia_disc.spice

* The channel's open level with its wire loads, closed at the input gate, and
* the discriminator in place of the modelled 100 fF load
.subckt tia_channel_le in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd vss
xopen  in in out g0 g1 g2 iref vbd vdd vss            tia_channel_open
xdisc  out hit t0 t1 t2 t3 vbd vdd vddd vss           tia_disc
.ends tia_channel_le
