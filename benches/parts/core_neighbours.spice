* ==========================================================================
* core_neighbours.spice    Schematic blocks around the drawn core
* ==========================================================================
* The drawn lna_ai and lna_dac come from the sign-off netlist; the rest of
* lna_top is simulated from its schematics.

.include cells/lna_bias.spice
.include cells/lna_input.spice
.include cells/lna_gain.spice
.include cells/lna_buffer.spice
.include cells/lna_decap.spice
.include cells/lna_trim_bias.spice
.include cells/lna_esd.spice
.include cells/lna_enable.spice
