* ubx_testrow: every row cell in one routed row; TOUT toggles on each falling edge of TIN
.subckt ubx_testrow TIN TOUT IREF VDD VSS
* CMOS input to a CML clock
xci TIN c c_n VBN VDD VSS ubx_cmos2cml
xbu c c_n k k_n VBN VDD VSS ubx_buf
xdr k k_n ck ck_n VBN VDD VSS ubx_ckdrv
* the bias of every tail in the row
xbias IREF VBN VDD VSS ubx_bias
* two latches in a loop, a divide-by-two: ubx_lat_st on the shifted clock, ubx_lat_lv on the data-level one
xst ql_n ql ck ck_n qs qs_n VBN VDD VSS ubx_lat_st
xlv qs qs_n k_n k ql ql_n VBN VDD VSS ubx_lat_lv
* back to CMOS
xco ql ql_n TOUT VBN VDD VSS ubx_cml2cmos
.ends ubx_testrow
