# wake_ctrl: clock gate open while reset is held

The first OR-gate version opened the clock gate whenever the core was in reset, so that the
reset synchroniser could count its two edges. With `rst_n` held low that kept every flop clocked
for as long as reset lasted. The routed controller then drew 13.2 uA from `dvdd` at fast,
1.32 V, 125 C and 9.8 uA at typical with `rst_n` low and the clock running, against 1.45 uA with
the gate shut (the controller's current bench with `rst_n` tied low). A chip that holds the
controller in reset while the filter sleeps would have drawn about 16 uA against the 5 uA
power-down row.

Every flop is held by its asynchronous reset while `rst_n` is low, so none of them needs the
clock then. The gate now opens for the reset synchroniser only while `rst_n` is high and the core
is still in reset. A rise of `rst_n` releases the clock as a falling edge, as a rise of `en` does.
A fall of `rst_n` shuts the gate only through `core_rst_n`, the synchroniser's output, so the
rising edge that shutting can make reaches flops that are already held. `en` and the state bits
keep the gate open only while the core is out of reset.

The logic bench holds reset low for 30 periods with the clock running, once with `en` low and
once high and with the pins moving, and checks that every output stays low and that the gated
clock stays high without an edge. The previous RTL fails those checks. The powerdown bench takes
the worse of the two controller states, reset released and reset held, into the power-down
current.
