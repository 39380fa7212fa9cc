ac dec 100 1k 10meg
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

* first point at which the gain is more than 1 dB above or below its value at 1 kHz
let outside = abs(db(gain_mag) - db(gain_mag[0])) gt 1
let marked = outside*real(frequency) + (1 - outside)*1e15
let first_outside = vecmin(marked)
if first_outside lt 1e15
  let f_1db_khz = first_outside/1e3
  print f_1db_khz
else
  echo current gain within 1 dB of its 1 kHz value to the end of the sweep
end
