Open bus gate capacitance at BUS

* set supplies and common mode
vdd vdd 0 {vdd}
vcm vcm_src 0 1.5
rcm vcm_src vcm 1k

* bias the op-amp's legs from a unit diode and a poly resistor, about 1 uA
* The core alone is judged here, so the bias is made of the kit's devices.
xdiode vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xrbias vbp 0 0 rppd w=0.5u l=4000u m=1 b=0

* hold mode, bus gate open
vmode mode_src 0 0
rmode mode_src mode 200
vmodeb modeb_src 0 {vdd}
rmodeb modeb_src mode_b 200
vsel sel_src 0 0
rsel sel_src sel 200
vselb selb_src 0 {vdd}
rselb selb_src sel_b 200

* hold OUT at VCM as a follower, as the held output of a channel
xamp vdd 0 vcm out out bus sel sel_b mode mode_b vbp sh_amp

* drive the bus at the level under test
vbus bus_src 0 dc 1.5 ac 1
rbus bus_src bus 1k

.control
* BUS levels: low 0.5 V, mid 1.5 V, high 2.5 V
set levels = ( low mid high )
let bus_low = 0.5
let bus_mid = 1.5
let bus_high = 2.5
let open_ff = 0

foreach level $levels
  alter @vbus[dc] = bus_{$level}
  op
  let bus_dc = v(bus)
  let bus_want = bus_{$level}
  if abs(bus_dc - bus_want) > 0.01
    echo "bus_gate: error: BUS sits at $&bus_dc V, not at $&bus_want V"
    quit 1
  end
  let out_dc = v(out)
  if abs(out_dc - 1.5) > 0.05
    echo "bus_gate: error: OUT sits at $&out_dc V, not at 1.5 V"
    quit 1
  end

  * C from the admittance into BUS at 1 MHz
  ac lin 1 1meg 1meg
  let bus_ac = abs(v(bus))
  if bus_ac < 0.9
    echo "bus_gate: error: the bus follows the source only to $&bus_ac"
    quit 1
  end
  let admittance = (v(bus_src) - v(bus))/1k/v(bus)
  let open_{$level}_ff = imag(admittance)/(2*pi*1e6)*1e15
  let found = open_{$level}_ff
  if found <= 0
    echo "bus_gate: error: BUS shows no capacitance at level $level"
    quit 1
  end
  if found > open_ff
    let open_ff = found
  end
  print open_{$level}_ff
end

print open_ff
.endc

.end
