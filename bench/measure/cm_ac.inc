ac dec 20 1k 100k
let gain = (i(voutp) - i(voutm))/(i(vsensep) - i(vsensem))
let gain_real = real(gain)
let gain_mag = mag(gain)
let gain_phase = 180/pi*ph(gain)
meas ac real_10k find gain_real at=10k
meas ac mag_10k find gain_mag at=10k
meas ac phase_10k find gain_phase at=10k

* negative where the phase is within 90 deg of 180
let gain_10k = mag_10k*real_10k/abs(real_10k)
let phase_10k_deg = phase_10k
print gain_10k phase_10k_deg
