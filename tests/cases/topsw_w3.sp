* ==============================================================================
* topsw_w3.sp
* Wide X reset (topsw, w=3) as a cell
* ==============================================================================
* for LVS of the wide drawing (layout/topsw_check.toml)
.subckt topsw_w3 tp vcm rst vdda vssa
x1 tp vcm rst vdda vssa topsw w=3
.ends topsw_w3
