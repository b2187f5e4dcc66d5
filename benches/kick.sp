* kick: pulse response at every trim code, read at X and RFOUT
.include benches/parts/lna_testbench.spice
.include benches/parts/drive_kick.spice

* KLU, as lna_measure's decks: the same figures, solved faster (design note 2.13)
.options klu

.control
save v(xdut.x) v(rfout)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 5p 25n 0 20p
  wrdata kick_{$&code}.data v(xdut.x) v(rfout)
  let code = code + 1
end
.endc
.end
