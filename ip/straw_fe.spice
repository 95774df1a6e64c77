* ------------------------------------------------------------------------------
* straw_fe.spice    Straw-tube readout channel, top-level wiring
* ------------------------------------------------------------------------------

.subckt straw_fe in out disc_out vth vbl low_gain pz0 pz1 pz2 pz3 vdd vss

Xrail  vdd_fe ib_rail vdd vss                                                rail
Xbias  vbl vref vpb vcp vcn ib_tia2 ib_thbuf ib_disc ib_rail vdd_fe vdd vss  bias
Xtia1  in pre pzo vpb vcp vcn low_gain pz0 pz1 pz2 pz3 vdd_fe vdd vss       tia1
Xtia2  pzo out vref ib_tia2 pz0 pz1 pz2 pz3 vdd vss                          tia2
Xthbuf vth vthb ib_thbuf vdd vss                                             thbuf
Xdisc  vthb out disc_out ib_disc vdd vss                                     disc

.ends straw_fe
