* topsw_w3: topsw at w = 3, the X reset and its replica on xr, as a cell of
* its own so that the layout's development configuration can match the
* wide drawing against blocks/topsw.sp.
.subckt topsw_w3 tp vcm rst vdda vssa
x1 tp vcm rst vdda vssa topsw w=3
.ends topsw_w3
