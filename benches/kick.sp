* kick: pulse response at every trim code, read at X and RFOUT
.include benches/parts/lna_testbench.spice
.include benches/parts/drive_kick.spice

* KLU, as lna_measure's decks
.options klu

* The transient's stop and step cap are those of lna_measure.testbench's
* ring window (RING_STOP, RING_STEP).
.control
save v(xdut.x) v(rfout)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 5p 15n 0 40p
  wrdata kick_{$&code}.data v(xdut.x) v(rfout)
  let code = code + 1
end
.endc
.end
