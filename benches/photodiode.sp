* Bench photodiode, bondwire and receive pad (a bench model, not IP)

* The light node carries the photocurrent as a voltage, 1 V for 1 mA. The fast
* response and the diffusion tail are first-order RC filters driven from it, and
* a transconductance adds them 75:25, drawn from the cathode bias into the
* diode node. The filter resistors are noiseless because they are not physical.
* Only the pad capacitor is on the receive die, so only it takes cscale.
.subckt photodiode light pad cathode
Rfast light fast 1k noisy=0
Cfast fast 0 34.45f
Rtail light tail 1k noisy=0
Ctail tail 0 440f
Gfast cathode diode fast 0 0.75m
Gtail cathode diode tail 0 0.25m
Cj diode cathode 150f
Lbond diode bond 1n
Rbond bond pad 0.5
Cpad pad 0 {150f*cscale}
.ends photodiode
