CTIA op-amp open-loop gain over the output range

* supply and limiter levels
vdd vdd 0 {vdd}
vclo clo_src 0 0.35
rclo clo_src vclamp_lo 1k
vchi chi_src 0 2.65
rchi chi_src vclamp_hi 1k

* bias the op-amp's legs from a unit diode carrying 1 uA
* The core alone is judged here, so the diode is the kit's 2u/2u PMOS of
* bias_gm's output branch and the 1 uA comes from the bench.
xdiode vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
ibias vbp 0 1u

* reset level, with the test signal
vinp inp_src 0 dc 1.5 ac 1
rinp inp_src inp 1k

* op-amp with its output held at a level by a DC-only loop
* The 1e12 H choke closes the loop at DC only. vlevel sets OUT - INN, so OUT
* sits at VRST + vlevel, and 1 F holds INN still at the test frequency.
xamp vdd 0 inp inn out vbp vclamp_lo vclamp_hi ctia_amp
lhold out hold 1e12
vlevel hold inn dc 0
chold inn 0 1
cload out 0 2p

.control
* output levels from 0.5 V to 2.5 V, at VRST of 0.5 V and 1.5 V
set levels = ( 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5 )
let a0_min_db = 1000
let a0_min_level_v = -1
let a0_low_db = 1000
let a0_high_db = 1000
let a0_mid_db = 1000

foreach vrst 0.5 1.5
  echo "ctia_gain: VRST at $vrst V"
  alter vinp dc = $vrst
  foreach level $levels
    let offset = $level - $vrst
    alter vlevel dc = offset
    op
    let out_dc = v(out)
    if abs(out_dc - $level) > 0.01
      echo "ctia_gain: error: OUT sits at $&out_dc V, not at $level V"
      quit 1
    end

    * gain from the differential input to OUT, well below the dominant pole
    ac lin 1 0.01 0.01
    let gain_db = db(v(out)/(v(inp) - v(inn)))
    if gain_db < 0
      echo "ctia_gain: error: no gain at OUT = $level V"
      quit 1
    end
    if gain_db < a0_min_db
      let a0_min_db = gain_db
      let a0_min_level_v = $level
    end
    if $level = 0.5 & gain_db < a0_low_db
      let a0_low_db = gain_db
    end
    if $level = 1.5 & gain_db < a0_mid_db
      let a0_mid_db = gain_db
    end
    if $level = 2.5 & gain_db < a0_high_db
      let a0_high_db = gain_db
    end
  end
end

print a0_min_db a0_min_level_v a0_low_db a0_mid_db a0_high_db
.endc

.end
