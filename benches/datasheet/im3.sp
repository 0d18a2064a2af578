baffle-wake im3: two equal tones through the transistor filter, code 7
* level is the output per tone in dBV (differential amplitude), as in the model's IM3 record.
* ftone is the lower tone and ftone+spacing the upper one; the record is settle plus a window that
* holds whole periods of both tones, and im3_post reads its last window.
* The lower tone is the fixture's own source; the upper tone is a current into each input that
* equals, through the source's 25 ohm, a second voltage source in series with the first.
.param amp=0 ftone=29meg spacing=2meg settle=3u window=1u b0=1 b1=1 b2=1 b3=0 level=-22
.csparam level={level}
.csparam fupper={ftone+spacing}
.csparam flower={ftone}
.csparam tstop={settle+window}
.csparam twindow={window}
.include benches/fixture.inc
Ven ens 0 {vdd}
I2p 0 inp dc 0 sin(0 {amp/4/25} {ftone+spacing})
I2n 0 inn dc 0 sin(0 {-amp/4/25} {ftone+spacing})

.control
* differential gain at 30 MHz, source open-circuit to output
ac lin 1 30meg 30meg
let gain = abs(v(outp) - v(outn))
let gain_30 = gain
* fixture amp is the differential peak-to-peak of the source; each tone's amplitude is amp/2
let drive = 2*10^(level/20)/gain_30
alterparam amp = $&drive
reset
save v(outp) v(outn) v(sp) v(sn)
tran 0.1n $&tstop 0 0.1n
wrdata im3_out.txt v(outp)-v(outn) v(sp)-v(sn)
echo "$&flower $&fupper $&twindow" > im3_tones.txt
.endc
.end
