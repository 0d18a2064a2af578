baffle-wake wake: enable to output envelope within 1 dB, 100 mVpp tone at 30 MHz
* Four wakes through wake_ctrl: from the power-down operating point and after sleeps of 0.1, 2
* and 20 us, each 1.5 us long. The worst is the figure, from the rise of the en pin. The code is
* the nominal 7, because an AC search would see the filter powered down.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 rst_release=20n clock_cycles=1e6
.include benches/fixture_ctrl.inc
Ven ens 0 pwl(0 0 200n 0 201n {vdd} 1.7u {vdd} 1.701u 0 1.8u 0 1.801u {vdd}
+ 3.3u {vdd} 3.301u 0 5.3u 0 5.301u {vdd} 6.8u {vdd} 6.801u 0 26.8u 0 26.801u {vdd})

.control
save v(outp) v(outn) v(ens)
tran 1n 28.3u 0 0.4n
let vout = v(outp) - v(outn)
wrdata wake_out.txt vout v(ens)
.endc
.end
