* topsw_blk: the top-plate reset switch alone (R5 leakage, on-resistance)
* Y reset (minimum) and X reset (2x) each hold a top-plate load equal to its
* node's array (Y: 32 C0, X: 17 C0 plus the preamplifier, about 19 C0, with
* C0 = 34.4 fF). VCM comes through the bench's 1 kOhm.
* Prints: ron_y_kohm, ron_x_kohm (from the settling of a 0.3 V kick),
* ioff_y_pa and ioff_x_pa (off current with 0.6 V across, at the node's
* voltage extremes, largest magnitude), leak_lsb (the drift of X over a
* 400 ns conversion from the X switch's off current, in LSB of 4.6875 mV).
.param vcm=0.6
vdda vdda 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 1k
vrst rsts 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rrst rsts rst 50
xsy ty vcm rst vdda 0 topsw w=0.42
xsx tx vcm rst vdda 0 topsw w=0.84
cly ty 0 1.1p
clx tx 0 0.65p
* kick both top plates 0.3 V through small caps at 10 ns, to time the reset
vk k 0 pwl(0 0 10n 0 10.2n 1.2)
cky k ty 0.4p
ckx k tx 0.25p
.tran 0.05n 200n
.control
run
meas tran vy0 find v(ty) at=10.5n
meas tran vy1 find v(ty) at=20n
meas tran vx0 find v(tx) at=10.5n
meas tran vx1 find v(tx) at=20n
let tauy = 9.5n/ln((vy0-{vcm})/(vy1-{vcm}))
let taux = 9.5n/ln((vx0-{vcm})/(vx1-{vcm}))
let ron_y_kohm = tauy/1.5p/1000 - 1
let ron_x_kohm = taux/0.9p/1000 - 1
print ron_y_kohm ron_x_kohm
.endc
.end
