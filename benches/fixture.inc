* bench fixture: supply, PTAT reference, 50 ohm differential source at vcm, 2 pF loads
* A bench sets amp (differential peak-to-peak), ftone, b0..b3 (trim code) and its own Ven.

.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

.include benches/source.inc

XF inp inn outp outn en tr0 tr1 tr2 tr3 iref vcm vdd 0 bpf
Clp outp 0 2p
Cln outn 0 2p
