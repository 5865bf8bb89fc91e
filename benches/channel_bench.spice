* Supplies, references, detector pairs, group loads and bus of the
* whole-channel benches (channel.sp, channel_short.sp)

.include ../spice/bus_load.spice

* supplies
vdd vdd 0 {vdd}
vddlv vdd_lv 0 {vdd_lv}

* references, each through 1 kOhm
vrst vrst_src 0 1.5
rrst vrst_src vrst 1k
vcm vcm_src 0 1.5
rcm vcm_src vcm 1k
vcllo cllo_src 0 0.35
rcllo cllo_src vcllo 1k
vclhi clhi_src 0 2.65
rclhi clhi_src vclhi 1k

* held outputs of the channels that are not simulated, behind their open bus gates
vheld held_src 0 1.5
rheld held_src held 1k

* detector pair: Rref from REFHI to DET and Rdet from DET to DETLO, 1 MOhm rppd each
* A bench drives REFHI and DETLO from sources of its own and measures the
* input charge from their currents.
.subckt detector_pair REFHI DET DETLO
xrref REFHI DET 0 rppd w=0.5e-6 l=1946e-6 m=1 b=0
xrdet DET DETLO 0 rppd w=0.5e-6 l=1946e-6 m=1 b=0
.ends detector_pair

* MODE and MODE_B of a group with one channel simulated: its driver and the
* other 47 channels, at 92 fF each, with 0.7 pF of wire over 3.4 mm
.subckt group_mode VDD VDD_LV VSS HC MODE MODE_B
xdrv VDD VDD_LV VSS HC MODE MODE_B mode_drv
xother_mode MODE VSS cparasitic c=5.0p
xother_mode_b MODE_B VSS cparasitic c=5.0p
.ends group_mode

* input of the next stage
* The bus floats between slots, so the operating point needs this path.
rnext bus vcm 1G
