* resonance: the whole read-out with the bench resonator (use case 1)
* Vbias - Vref = 2 V on the driver (2.5 V DC) with 15.8 mV peak (-26 dBm) behind 50 Ohm;
* 1 pF pad on x; 2 pF next-stage load on z. AC sweep in 1 Hz steps across the peak, and
* the point at 1.45 MHz for the rise.
.include benches/resonator.spice
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Vdrv vd 0 dc 2.5 ac 15.8m
Rs vd drv 50
Xres drv x 0 resonator vpol=2
Cpad x 0 1p
Cl z 0 2p
.control
set num_threads=1
ac lin 1 1.45e6 1.45e6
let v145 = mag(v(z))
ac lin 4001 1.5005e6 1.5045e6
let vz_uv = mag(v(z))*1e6
let f_mhz = real(frequency)/1e6
meas ac peak_uv max vz_uv
* the frequency of the largest point (a meas 'when' cannot find a maximum)
let imax = 0
let k = 1
while k < length(vz_uv)
  if vz_uv[k] > vz_uv[imax]
    let imax = k
  end
  let k = k + 1
end
let f_peak_mhz = f_mhz[imax]
echo "f_peak_mhz = $&f_peak_mhz"
let rise_db = 20*log10(peak_uv/(1e6*ac1.v145))
echo "rise_db = $&rise_db"
wrdata resonance_z.dat v(z)
.endc
.end
