baffle-wake noise: output noise over 20 to 45 MHz at the trimmed code, against 200 mVpp
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}
.include benches/code_search.inc

.control
noise v(outp,outn) vsp lin 251 20meg 45meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
* onoise_total comes back nan from the kit's models, so the spectrum is integrated here; the
* grid is linear, so the mean power density times the band is the integral
let density = onoise_spectrum*onoise_spectrum
let noise_rms = sqrt(mean(density)*25e6)
let noise_uv = noise_rms*1e6
let density_30 = onoise_spectrum[100]*1e9
echo "noise_nv_30mhz = $&density_30"
* 200 mVpp differential is 70.7 mV rms
let dr_db = 20*log10(0.2/(2*sqrt(2))/noise_rms)
echo "noise_uv_rms = $&noise_uv"
echo "dr_db = $&dr_db"
.endc
.end
