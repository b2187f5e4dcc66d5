* stability: S-parameters at every trim code for Rollett K
.include benches/parts/lna_testbench.spice
.include benches/parts/drive_kick.spice

.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  sp dec 50 0.1e9 10e9
  let Rbase = 50
  wrs2p stability_{$&code}.s2p
  destroy all
  let code = code + 1
end
.endc
.end
