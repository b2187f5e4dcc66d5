* stability: S-parameters at every trim code for Rollett K
.include benches/parts/lna_testbench.spice
.include benches/parts/drive_kick.spice

* KLU, as lna_measure's decks
.options klu

* The code is changed by altering the trim sources, each the supply times
* its bit, as drive_kick.spice sets them. alterparam would need a reset,
* which parses the whole deck again at every code.
.control
op
let vsupply = v(vdd)
set vs = "$&vsupply"
destroy all
let code = 0
while code < 32
  let b4 = $vs*floor(code/16)
  let b3 = $vs*(floor(code/8)-2*floor(code/16))
  let b2 = $vs*(floor(code/4)-2*floor(code/8))
  let b1 = $vs*(floor(code/2)-2*floor(code/4))
  let b0 = $vs*(code-2*floor(code/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  sp dec 50 0.1e9 10e9
  let Rbase = 50
  wrs2p stability_{$&code}.s2p
  destroy all
  let code = code + 1
end
.endc
.end
