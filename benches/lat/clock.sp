* CLOCK PATH OF THE DIVIDE BENCHES
* A data-level clock goes through a ubx_buf into the level-shifting driver ubx_ckdrv, whose outputs drive the
* clock pins. Each pin of the path has 2.4 fF of wiring, as in the review of ubx_lat_st (Design review, section
* Review of ubx_lat_st). The driver has its own supply pin, so that its current is measured apart from the latches'.
.subckt ckgen a a_n ck ck_n vbn vdd vdrv
xbuf a a_n b b_n vbn vdd 0 ubx_buf
xdrv b b_n ck ck_n vbn vdrv 0 ubx_ckdrv
cb b 0 2.4f
cb_n b_n 0 2.4f
cck ck 0 2.4f
cck_n ck_n 0 2.4f
.ends ckgen

* NEXT DIVIDER'S CLOCK INPUT
* The ubx_ckdrv of a second divider like the one under test, with the same wiring.
.subckt ckload a a_n vbn vdd
xdrv a a_n y y_n vbn vdd 0 ubx_ckdrv
ca a 0 2.4f
ca_n a_n 0 2.4f
cy y 0 2.4f
cy_n y_n 0 2.4f
.ends ckload
