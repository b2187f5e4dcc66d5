* ==========================================================================
* rf_fixture.spice    Board, bondwire and pad ahead of RFIN
* ==========================================================================
* Pad capacitance: Liberty view of sky130_fd_io__top_analog_pad in the kit,
* pin pad, 1.06113 pF.  Bondwire: 1 nH with Q of 30 at 2.44 GHz, so the
* series loss is 2*pi*2.44e9*1e-9/30 = 0.511 ohm.  The DC block belongs to
* the board and is not part of the IP.

.subckt rf_fixture BOARD RFIN
CDCB   BOARD  WIRE   100p
LBW    WIRE   WIRER  1n
RBW    WIRER  RFIN   0.511
CPAD   RFIN   0      1.06113p
.ends rf_fixture
