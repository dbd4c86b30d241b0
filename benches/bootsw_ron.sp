* bootsw on-resistance at 0.45 V and 1.25 V input, on the extracted switch
.param delta=10m

vdd vdd 0 {vdd}

* one period a point: the input steps while the switch is off and the
* current is read late in the on phase, out held delta above in
ven en 0 pulse(0 {vdd} 100n 1n 1n 499n 1000n)
venb en_b 0 pulse({vdd} 0 100n 1n 1n 499n 1000n)
bin in 0 v='time < 1u ? 0.45 : 1.25'
eout outb 0 in 0 1
vmeas out outb {delta}
xdut in out en en_b vdd 0 bootsw

.control
set num_threads=1
let delta = 0.01
save v(in) v(xdut.gate) i(vmeas)
tran 1n 2u 0 1n
linearize v(in) v(xdut.gate) i(vmeas)

* current averaged over 530 to 580 ns of each period; the switch opens at 600 ns
let ron = vector(2)
let vgs = vector(2)
let k = 0
while k < 2
  let idx = (k*1u + 580n)/1n
  let ron[k] = delta/abs(mean(i(vmeas)[idx - 50, idx]))
  let vgs[k] = v(xdut.gate)[idx] - v(in)[idx]
  let k = k + 1
end
let ron_045 = ron[0]
let ron_125 = ron[1]
let ron_max = vecmax(ron)
let vgs_045 = vgs[0]
let vgs_125 = vgs[1]
echo "ron_045_ohm = $&ron_045"
echo "ron_125_ohm = $&ron_125"
echo "ron_max_ohm = $&ron_max"
echo "vgs_045_v = $&vgs_045"
echo "vgs_125_v = $&vgs_125"
.endc
.end
