main: the whole macro in one transient, power-up, trim search, then a 14 GHz tone

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/powerup.inc
.param t_tone=6.2u tone_cycles=42 tone_freq=14G tone_amplitude=5m
.option method=gear reltol=1e-4

* 14 GHz tone behind 50 ohm, only once done has risen, off at a zero crossing
btone tone 0 v = u(v(done)-0.6) * u(time-t_tone) * u(t_tone+tone_cycles/tone_freq-time) * tone_amplitude * sin(2*pi*tone_freq*(time-t_tone))
rsource tone rfin_source 50
* 10 pF so that the DC block and the input gate resistor settle in 50 ns
cblock1 rfin_source rfin 10p
cmixer rfout 0 150f

* breakpoints every quarter cycle while the tone and its ring-down last
vsteps steps 0 pulse(0 1 {t_tone} 1p 1p {0.25/tone_freq-2p} {0.25/tone_freq} {4*tone_cycles+120})
rsteps steps 0 1k

.save v(rfout) v(done) v(rfin) v(tone)
.tran 1n {t_tone+tone_cycles/tone_freq+2n}

.control
run
meas tran t_done when v(done)=0.6 rise=1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata main.dat v(rfout) v(tone)
.endc
.end
