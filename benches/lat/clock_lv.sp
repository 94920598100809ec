* CLOCK PATH OF ubx_lat_lv
* The clock stays at the data levels, with no shift. Each clock pin of ubx_lat_lv carries about 55 fF, which a
* single ubx_buf follows only to about 2 GHz, so four ubx_buf in parallel stand in for a buffer with four times
* its devices and current. They have their own supply pin, so that their current is measured apart from the
* latches'. Each clock pin has 2.4 fF of wiring.
.subckt ckgen a a_n ck ck_n vbn vdd vdrv
xbuf1 a a_n ck ck_n vbn vdrv 0 ubx_buf
xbuf2 a a_n ck ck_n vbn vdrv 0 ubx_buf
xbuf3 a a_n ck ck_n vbn vdrv 0 ubx_buf
xbuf4 a a_n ck ck_n vbn vdrv 0 ubx_buf
cck ck 0 2.4f
cck_n ck_n 0 2.4f
.ends ckgen

* NEXT DIVIDER'S CLOCK INPUT
* The four ubx_buf at a clock pair of ubx_lat_lv load an output about four times as much as a latch's D input,
* so one ubx_buf sits between two dividers (design review, Y1) and drives the next divider's four, each net with
* the same wiring.
.subckt ckload a a_n vbn vdd
xbuf a a_n b b_n vbn vdd 0 ubx_buf
xbuf1 b b_n y y_n vbn vdd 0 ubx_buf
xbuf2 b b_n y y_n vbn vdd 0 ubx_buf
xbuf3 b b_n y y_n vbn vdd 0 ubx_buf
xbuf4 b b_n y y_n vbn vdd 0 ubx_buf
ca a 0 2.4f
ca_n a_n 0 2.4f
cb b 0 2.4f
cb_n b_n 0 2.4f
cy y 0 2.4f
cy_n y_n 0 2.4f
.ends ckload
