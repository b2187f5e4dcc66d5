* ==========================================================================
* rf_fixture.spice    Board, bondwire and pad ahead of RFIN
* ==========================================================================
* Pad capacitance: Liberty view of sky130_fd_io__top_analog_pad in the kit,
* pin pad, 1.06113 pF.  Bondwire: 1 nH with Q of 30 at 2.44 GHz, so the
* series loss is 2*pi*2.44e9*1e-9/30 = 0.511 ohm.  The DC block belongs to
* the board and is not part of the IP.

* pad returned to a named ground
* On the die the pad's capacitance returns to the die's VSS, which a
* package lifts off the board's ground.
.subckt rf_fixture_return BOARD RFIN RETURN
CDCB   BOARD  WIRE   100p
LBW    WIRE   WIRER  1n
RBW    WIRER  RFIN   0.511
CPAD   RFIN   RETURN 1.06113p
.ends rf_fixture_return

* pad returned to the board's ground
.subckt rf_fixture BOARD RFIN
XPATH  BOARD  RFIN   0      rf_fixture_return
.ends rf_fixture
