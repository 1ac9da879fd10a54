* Channel bench: the bench photodiode alone
.include benches/photodiode.sp

* light step of 1 mA photocurrent, pad held at AC ground, cathode on the supply
vlight light 0 pwl(0 0 1p 1) ac 1
vcathode cathode 0 {vdd}
xpd light pad cathode photodiode
vpad pad 0 0

.control
ac dec 50 10meg 100g
meas ac fast_8g find vdb(xpd.fast) at=8g
let loss = -fast_8g
echo "loss_8ghz_db = $&loss"

* The photocurrent is read before the diode capacitance, because the bondwire
* rings for nanoseconds against a shorted pad. The fast part is gone by 1 ns,
* so from there the deficit of the step response is the tail alone.
tran 1p 6n
let diode = 0.75m * v(xpd.fast) + 0.25m * v(xpd.tail)
meas tran i1 find diode at=1.5n
meas tran i2 find diode at=3.0n
meas tran settled find diode at=6.0n
let d1 = settled - i1
let d2 = settled - i2
let tau = 1.5e-9 / ln(d1 / d2)
let share = 100 * d1 / settled * exp(1.5e-9 / tau)
let tail_ps = tau * 1e12
echo "tail_ps = $&tail_ps"
echo "tail_share_pct = $&share"
.endc
.end
