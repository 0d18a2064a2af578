baffle-wake wake: enable to output envelope within 1 dB, 100 mVpp tone at 30 MHz
* Six wakes through wake_ctrl: from the power-down operating point and after sleeps of 0.1, 2
* and 20 us, then after 40 and 130 ns, each 1.5 us long. The worst is the figure, from the rise of
* the en pin, and ready is recorded against each settling. A 40 ns low always holds one clock edge,
* so it is the shortest sleep that the controller passes, and the filter wakes one period after
* its sleep edge, while the held nodes still recover; 130 ns is four periods. benches/wake_bench.py sets the code that the trim search chose;
* the deck alone runs the nominal 7.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 rst_release=20n clock_cycles=1e6
.include benches/fixture_ctrl.inc
Ven ens 0 pwl(0 0 200n 0 201n {vdd} 1.7u {vdd} 1.701u 0 1.8u 0 1.801u {vdd}
+ 3.3u {vdd} 3.301u 0 5.3u 0 5.301u {vdd} 6.8u {vdd} 6.801u 0 26.8u 0 26.801u {vdd}
+ 28.3u {vdd} 28.301u 0 28.341u 0 28.342u {vdd} 29.842u {vdd} 29.843u 0 29.973u 0 29.974u {vdd})

.control
save v(outp) v(outn) v(ens) v(ready)
tran 1n 31.474u 0 1n
let vout = v(outp) - v(outn)
wrdata wake_out.txt vout v(ens)
wrdata wake_ready.txt v(ready) v(ens)
.endc
.end
