# Verilog-A model: a DC sweep missed the transconductors' distortion

The first model took each transconductor's cubic term from a DC sweep over ±200 mV and carried
nothing else that bends. At 200 mVpp and 30 MHz it gave HD3 of -82.8 dBc (0.0073%) at typical,
against a THD of 0.090% on the transistors, so the IM3 that the model gave was not the filter's.

Driven alone at 30 MHz at its swing in the filter, a gm_cell gives a third harmonic in its
output current that is about ten times what the DC cubic predicts, and it lies within about 10
degrees of quadrature with the cube of the input. It is a charge that follows the cube of the
input, so it grows with frequency and a DC sweep cannot see it. The model bench now fits each
cell from a tone at 30 MHz: a cubic term of Gm in phase (c3) and one of its lead in quadrature
(t3). The cells' outputs and the banks also compress, and their share rises at 125 C (without
them the model read 4.3 dB low at fast), so they are fitted from the same tone runs.

Two more effects only showed up once the cubic terms were right. The drawn biquad1 couples its
outp and x2p nets to the tails' bias line vbn (48 and 16 fF, none from outn and x2n), and the
ripple that this puts on vbn moves every cell's Gm at the tone, which gives differential HD2
(0.058% of the 0.090% at typical). The model now has the bias line with that coupling. The
records script had also stopped running when the fixture moved its pins into a file of their
own, because it dropped every include line of the fixture and lost the supply, and its wake record
when the wake bench moved to the fixture with the controller. It now inlines the fixture's own
files and runs the wake bench's deck with the controller in d_cosim.
