* charge of the pfd and charge pump against phase offset near lock, and their net charge at zero offset
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/pfd.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

vsupply vdd 0 {vdd}
vcc_bench vcc 0 {vcc}
vforce_3 force_3 0 0.3
vforce_6 force_6 0 0.6
vforce_9 force_9 0 0.9

* edge-gate outputs: level-1 CML, 30 ps edges, 2 ns pulses every 4 ns, 250 Ohm into each converter
* cycles 0 and 1 under clear, cycle 2 whole, then from cycle 3 one ring offset per cycle
* (ps, ring late is positive): 0 2 -2 5 -5 10 -10 20 -20 50 -50 0
vref_p ref_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17n {low} 17.03n {vcc} 19n {vcc} 19.03n {low}
+ 21n {low} 21.03n {vcc} 23n {vcc} 23.03n {low}
+ 25n {low} 25.03n {vcc} 27n {vcc} 27.03n {low}
+ 29n {low} 29.03n {vcc} 31n {vcc} 31.03n {low}
+ 33n {low} 33.03n {vcc} 35n {vcc} 35.03n {low}
+ 37n {low} 37.03n {vcc} 39n {vcc} 39.03n {low}
+ 41n {low} 41.03n {vcc} 43n {vcc} 43.03n {low}
+ 45n {low} 45.03n {vcc} 47n {vcc} 47.03n {low}
+ 49n {low} 49.03n {vcc} 51n {vcc} 51.03n {low}
+ 53n {low} 53.03n {vcc} 55n {vcc} 55.03n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vref_n ref_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17n {vcc} 17.03n {low} 19n {low} 19.03n {vcc}
+ 21n {vcc} 21.03n {low} 23n {low} 23.03n {vcc}
+ 25n {vcc} 25.03n {low} 27n {low} 27.03n {vcc}
+ 29n {vcc} 29.03n {low} 31n {low} 31.03n {vcc}
+ 33n {vcc} 33.03n {low} 35n {low} 35.03n {vcc}
+ 37n {vcc} 37.03n {low} 39n {low} 39.03n {vcc}
+ 41n {vcc} 41.03n {low} 43n {low} 43.03n {vcc}
+ 45n {vcc} 45.03n {low} 47n {low} 47.03n {vcc}
+ 49n {vcc} 49.03n {low} 51n {low} 51.03n {vcc}
+ 53n {vcc} 53.03n {low} 55n {low} 55.03n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})
vring_p ring_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17.002n {low} 17.032n {vcc} 19.002n {vcc} 19.032n {low}
+ 20.998n {low} 21.028n {vcc} 22.998n {vcc} 23.028n {low}
+ 25.005n {low} 25.035n {vcc} 27.005n {vcc} 27.035n {low}
+ 28.995n {low} 29.025n {vcc} 30.995n {vcc} 31.025n {low}
+ 33.01n {low} 33.04n {vcc} 35.01n {vcc} 35.04n {low}
+ 36.99n {low} 37.02n {vcc} 38.99n {vcc} 39.02n {low}
+ 41.02n {low} 41.05n {vcc} 43.02n {vcc} 43.05n {low}
+ 44.98n {low} 45.01n {vcc} 46.98n {vcc} 47.01n {low}
+ 49.05n {low} 49.08n {vcc} 51.05n {vcc} 51.08n {low}
+ 52.95n {low} 52.98n {vcc} 54.95n {vcc} 54.98n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vring_n ring_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17.002n {vcc} 17.032n {low} 19.002n {low} 19.032n {vcc}
+ 20.998n {vcc} 21.028n {low} 22.998n {low} 23.028n {vcc}
+ 25.005n {vcc} 25.035n {low} 27.005n {low} 27.035n {vcc}
+ 28.995n {vcc} 29.025n {low} 30.995n {low} 31.025n {vcc}
+ 33.01n {vcc} 33.04n {low} 35.01n {low} 35.04n {vcc}
+ 36.99n {vcc} 37.02n {low} 38.99n {low} 39.02n {vcc}
+ 41.02n {vcc} 41.05n {low} 43.02n {low} 43.05n {vcc}
+ 44.98n {vcc} 45.01n {low} 46.98n {low} 47.01n {vcc}
+ 49.05n {vcc} 49.08n {low} 51.05n {low} 51.08n {vcc}
+ 52.95n {vcc} 52.98n {low} 54.95n {low} 54.98n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})

* restart clear through 1 kOhm, as the logic drives it
vclear clear_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)

* code 32: at 0.3, 0.6 and 0.9 V, two converters, the pfd and the pump into vctrl on 20 pF,
* with the charge sensed in vmeter
xbias_32_3 vbn_32_3 vlow_32_3 ipump_32_3 iv2i_32_3 0 vcc vdd 0 bias
xiv2i_32_3 iv2i_32_3 iv2i_32_3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_32_3 ref_src_p ref_p_32_3 250
rref_n_32_3 ref_src_n ref_n_32_3 250
xref_32_3 ref_p_32_3 ref_n_32_3 ref_32_3 vbn_32_3 0 vcc vdd 0 cml2cmos
rring_p_32_3 ring_src_p ring_p_32_3 250
rring_n_32_3 ring_src_n ring_n_32_3 250
xring_32_3 ring_p_32_3 ring_n_32_3 ring_32_3 vbn_32_3 0 vcc vdd 0 cml2cmos
rclear_32_3 clear_src clear_32_3 1k
xpfd_32_3 ref_32_3 ring_32_3 clear_32_3 up_32_3 upb_32_3 dn_32_3 dnb_32_3 early_32_3 late_32_3 vdd 0 pfd
xearly_32_3 early_32_3 0 cap_cmim w=2u l=2u
xlate_32_3 late_32_3 0 cap_cmim w=2u l=2u
rc0_32_3 c0_32_3 0 1k
rc1_32_3 c1_32_3 0 1k
rc2_32_3 c2_32_3 0 1k
rc3_32_3 c3_32_3 0 1k
rc4_32_3 c4_32_3 0 1k
rc5_32_3 c5_32_3 vdd 1k
rc6_32_3 c6_32_3 0 1k
rhold_32_3 hold_32_3 0 1k
rpre_en_32_3 pre_en_32_3 0 1k
rpreset_32_3 preset_32_3 force_3 10k
xpump_32_3 up_32_3 upb_32_3 dn_32_3 dnb_32_3 hold_32_3 pre_en_32_3 preset_32_3 c0_32_3 c1_32_3 c2_32_3 c3_32_3 c4_32_3 c5_32_3 c6_32_3 ipump_32_3 vctrl_32_3 vdd 0 charge_pump
vmeter_32_3 vctrl_32_3 cint_32_3 0
xcint_32_3 cint_32_3 0 cap_cmim w=115u l=115u m=1
rforce_32_3 force_3 cint_32_3 20k
xbias_32_6 vbn_32_6 vlow_32_6 ipump_32_6 iv2i_32_6 0 vcc vdd 0 bias
xiv2i_32_6 iv2i_32_6 iv2i_32_6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_32_6 ref_src_p ref_p_32_6 250
rref_n_32_6 ref_src_n ref_n_32_6 250
xref_32_6 ref_p_32_6 ref_n_32_6 ref_32_6 vbn_32_6 0 vcc vdd 0 cml2cmos
rring_p_32_6 ring_src_p ring_p_32_6 250
rring_n_32_6 ring_src_n ring_n_32_6 250
xring_32_6 ring_p_32_6 ring_n_32_6 ring_32_6 vbn_32_6 0 vcc vdd 0 cml2cmos
rclear_32_6 clear_src clear_32_6 1k
xpfd_32_6 ref_32_6 ring_32_6 clear_32_6 up_32_6 upb_32_6 dn_32_6 dnb_32_6 early_32_6 late_32_6 vdd 0 pfd
xearly_32_6 early_32_6 0 cap_cmim w=2u l=2u
xlate_32_6 late_32_6 0 cap_cmim w=2u l=2u
rc0_32_6 c0_32_6 0 1k
rc1_32_6 c1_32_6 0 1k
rc2_32_6 c2_32_6 0 1k
rc3_32_6 c3_32_6 0 1k
rc4_32_6 c4_32_6 0 1k
rc5_32_6 c5_32_6 vdd 1k
rc6_32_6 c6_32_6 0 1k
rhold_32_6 hold_32_6 0 1k
rpre_en_32_6 pre_en_32_6 0 1k
rpreset_32_6 preset_32_6 force_6 10k
xpump_32_6 up_32_6 upb_32_6 dn_32_6 dnb_32_6 hold_32_6 pre_en_32_6 preset_32_6 c0_32_6 c1_32_6 c2_32_6 c3_32_6 c4_32_6 c5_32_6 c6_32_6 ipump_32_6 vctrl_32_6 vdd 0 charge_pump
vmeter_32_6 vctrl_32_6 cint_32_6 0
xcint_32_6 cint_32_6 0 cap_cmim w=115u l=115u m=1
rforce_32_6 force_6 cint_32_6 20k
xbias_32_9 vbn_32_9 vlow_32_9 ipump_32_9 iv2i_32_9 0 vcc vdd 0 bias
xiv2i_32_9 iv2i_32_9 iv2i_32_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_32_9 ref_src_p ref_p_32_9 250
rref_n_32_9 ref_src_n ref_n_32_9 250
xref_32_9 ref_p_32_9 ref_n_32_9 ref_32_9 vbn_32_9 0 vcc vdd 0 cml2cmos
rring_p_32_9 ring_src_p ring_p_32_9 250
rring_n_32_9 ring_src_n ring_n_32_9 250
xring_32_9 ring_p_32_9 ring_n_32_9 ring_32_9 vbn_32_9 0 vcc vdd 0 cml2cmos
rclear_32_9 clear_src clear_32_9 1k
xpfd_32_9 ref_32_9 ring_32_9 clear_32_9 up_32_9 upb_32_9 dn_32_9 dnb_32_9 early_32_9 late_32_9 vdd 0 pfd
xearly_32_9 early_32_9 0 cap_cmim w=2u l=2u
xlate_32_9 late_32_9 0 cap_cmim w=2u l=2u
rc0_32_9 c0_32_9 0 1k
rc1_32_9 c1_32_9 0 1k
rc2_32_9 c2_32_9 0 1k
rc3_32_9 c3_32_9 0 1k
rc4_32_9 c4_32_9 0 1k
rc5_32_9 c5_32_9 vdd 1k
rc6_32_9 c6_32_9 0 1k
rhold_32_9 hold_32_9 0 1k
rpre_en_32_9 pre_en_32_9 0 1k
rpreset_32_9 preset_32_9 force_9 10k
xpump_32_9 up_32_9 upb_32_9 dn_32_9 dnb_32_9 hold_32_9 pre_en_32_9 preset_32_9 c0_32_9 c1_32_9 c2_32_9 c3_32_9 c4_32_9 c5_32_9 c6_32_9 ipump_32_9 vctrl_32_9 vdd 0 charge_pump
vmeter_32_9 vctrl_32_9 cint_32_9 0
xcint_32_9 cint_32_9 0 cap_cmim w=115u l=115u m=1
rforce_32_9 force_9 cint_32_9 20k
* static up and dn currents of code 32 at 0.6 V, each pump on a bias cell of its own
xbias_up_32 vbn_up_32 vlow_up_32 ipump_up_32 iv2i_up_32 0 vcc vdd 0 bias
xiv2i_up_32 iv2i_up_32 iv2i_up_32 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_32 vdd 0 0 vdd hold_32_6 pre_en_32_6 preset_32_6 c0_32_6 c1_32_6 c2_32_6 c3_32_6 c4_32_6 c5_32_6 c6_32_6 ipump_up_32 vstatic_up_32 vdd 0 charge_pump
vstatic_up_32 vstatic_up_32 force_6 0
xbias_dn_32 vbn_dn_32 vlow_dn_32 ipump_dn_32 iv2i_dn_32 0 vcc vdd 0 bias
xiv2i_dn_32 iv2i_dn_32 iv2i_dn_32 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_32 0 vdd vdd 0 hold_32_6 pre_en_32_6 preset_32_6 c0_32_6 c1_32_6 c2_32_6 c3_32_6 c4_32_6 c5_32_6 c6_32_6 ipump_dn_32 vstatic_dn_32 vdd 0 charge_pump
vstatic_dn_32 vstatic_dn_32 force_6 0

* code 84: at 0.3, 0.6 and 0.9 V, two converters, the pfd and the pump into vctrl on 20 pF,
* with the charge sensed in vmeter
xbias_84_3 vbn_84_3 vlow_84_3 ipump_84_3 iv2i_84_3 0 vcc vdd 0 bias
xiv2i_84_3 iv2i_84_3 iv2i_84_3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_84_3 ref_src_p ref_p_84_3 250
rref_n_84_3 ref_src_n ref_n_84_3 250
xref_84_3 ref_p_84_3 ref_n_84_3 ref_84_3 vbn_84_3 0 vcc vdd 0 cml2cmos
rring_p_84_3 ring_src_p ring_p_84_3 250
rring_n_84_3 ring_src_n ring_n_84_3 250
xring_84_3 ring_p_84_3 ring_n_84_3 ring_84_3 vbn_84_3 0 vcc vdd 0 cml2cmos
rclear_84_3 clear_src clear_84_3 1k
xpfd_84_3 ref_84_3 ring_84_3 clear_84_3 up_84_3 upb_84_3 dn_84_3 dnb_84_3 early_84_3 late_84_3 vdd 0 pfd
xearly_84_3 early_84_3 0 cap_cmim w=2u l=2u
xlate_84_3 late_84_3 0 cap_cmim w=2u l=2u
rc0_84_3 c0_84_3 0 1k
rc1_84_3 c1_84_3 0 1k
rc2_84_3 c2_84_3 vdd 1k
rc3_84_3 c3_84_3 0 1k
rc4_84_3 c4_84_3 vdd 1k
rc5_84_3 c5_84_3 0 1k
rc6_84_3 c6_84_3 vdd 1k
rhold_84_3 hold_84_3 0 1k
rpre_en_84_3 pre_en_84_3 0 1k
rpreset_84_3 preset_84_3 force_3 10k
xpump_84_3 up_84_3 upb_84_3 dn_84_3 dnb_84_3 hold_84_3 pre_en_84_3 preset_84_3 c0_84_3 c1_84_3 c2_84_3 c3_84_3 c4_84_3 c5_84_3 c6_84_3 ipump_84_3 vctrl_84_3 vdd 0 charge_pump
vmeter_84_3 vctrl_84_3 cint_84_3 0
xcint_84_3 cint_84_3 0 cap_cmim w=115u l=115u m=1
rforce_84_3 force_3 cint_84_3 20k
xbias_84_6 vbn_84_6 vlow_84_6 ipump_84_6 iv2i_84_6 0 vcc vdd 0 bias
xiv2i_84_6 iv2i_84_6 iv2i_84_6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_84_6 ref_src_p ref_p_84_6 250
rref_n_84_6 ref_src_n ref_n_84_6 250
xref_84_6 ref_p_84_6 ref_n_84_6 ref_84_6 vbn_84_6 0 vcc vdd 0 cml2cmos
rring_p_84_6 ring_src_p ring_p_84_6 250
rring_n_84_6 ring_src_n ring_n_84_6 250
xring_84_6 ring_p_84_6 ring_n_84_6 ring_84_6 vbn_84_6 0 vcc vdd 0 cml2cmos
rclear_84_6 clear_src clear_84_6 1k
xpfd_84_6 ref_84_6 ring_84_6 clear_84_6 up_84_6 upb_84_6 dn_84_6 dnb_84_6 early_84_6 late_84_6 vdd 0 pfd
xearly_84_6 early_84_6 0 cap_cmim w=2u l=2u
xlate_84_6 late_84_6 0 cap_cmim w=2u l=2u
rc0_84_6 c0_84_6 0 1k
rc1_84_6 c1_84_6 0 1k
rc2_84_6 c2_84_6 vdd 1k
rc3_84_6 c3_84_6 0 1k
rc4_84_6 c4_84_6 vdd 1k
rc5_84_6 c5_84_6 0 1k
rc6_84_6 c6_84_6 vdd 1k
rhold_84_6 hold_84_6 0 1k
rpre_en_84_6 pre_en_84_6 0 1k
rpreset_84_6 preset_84_6 force_6 10k
xpump_84_6 up_84_6 upb_84_6 dn_84_6 dnb_84_6 hold_84_6 pre_en_84_6 preset_84_6 c0_84_6 c1_84_6 c2_84_6 c3_84_6 c4_84_6 c5_84_6 c6_84_6 ipump_84_6 vctrl_84_6 vdd 0 charge_pump
vmeter_84_6 vctrl_84_6 cint_84_6 0
xcint_84_6 cint_84_6 0 cap_cmim w=115u l=115u m=1
rforce_84_6 force_6 cint_84_6 20k
xbias_84_9 vbn_84_9 vlow_84_9 ipump_84_9 iv2i_84_9 0 vcc vdd 0 bias
xiv2i_84_9 iv2i_84_9 iv2i_84_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_84_9 ref_src_p ref_p_84_9 250
rref_n_84_9 ref_src_n ref_n_84_9 250
xref_84_9 ref_p_84_9 ref_n_84_9 ref_84_9 vbn_84_9 0 vcc vdd 0 cml2cmos
rring_p_84_9 ring_src_p ring_p_84_9 250
rring_n_84_9 ring_src_n ring_n_84_9 250
xring_84_9 ring_p_84_9 ring_n_84_9 ring_84_9 vbn_84_9 0 vcc vdd 0 cml2cmos
rclear_84_9 clear_src clear_84_9 1k
xpfd_84_9 ref_84_9 ring_84_9 clear_84_9 up_84_9 upb_84_9 dn_84_9 dnb_84_9 early_84_9 late_84_9 vdd 0 pfd
xearly_84_9 early_84_9 0 cap_cmim w=2u l=2u
xlate_84_9 late_84_9 0 cap_cmim w=2u l=2u
rc0_84_9 c0_84_9 0 1k
rc1_84_9 c1_84_9 0 1k
rc2_84_9 c2_84_9 vdd 1k
rc3_84_9 c3_84_9 0 1k
rc4_84_9 c4_84_9 vdd 1k
rc5_84_9 c5_84_9 0 1k
rc6_84_9 c6_84_9 vdd 1k
rhold_84_9 hold_84_9 0 1k
rpre_en_84_9 pre_en_84_9 0 1k
rpreset_84_9 preset_84_9 force_9 10k
xpump_84_9 up_84_9 upb_84_9 dn_84_9 dnb_84_9 hold_84_9 pre_en_84_9 preset_84_9 c0_84_9 c1_84_9 c2_84_9 c3_84_9 c4_84_9 c5_84_9 c6_84_9 ipump_84_9 vctrl_84_9 vdd 0 charge_pump
vmeter_84_9 vctrl_84_9 cint_84_9 0
xcint_84_9 cint_84_9 0 cap_cmim w=115u l=115u m=1
rforce_84_9 force_9 cint_84_9 20k
* static up and dn currents of code 84 at 0.6 V, each pump on a bias cell of its own
xbias_up_84 vbn_up_84 vlow_up_84 ipump_up_84 iv2i_up_84 0 vcc vdd 0 bias
xiv2i_up_84 iv2i_up_84 iv2i_up_84 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_84 vdd 0 0 vdd hold_84_6 pre_en_84_6 preset_84_6 c0_84_6 c1_84_6 c2_84_6 c3_84_6 c4_84_6 c5_84_6 c6_84_6 ipump_up_84 vstatic_up_84 vdd 0 charge_pump
vstatic_up_84 vstatic_up_84 force_6 0
xbias_dn_84 vbn_dn_84 vlow_dn_84 ipump_dn_84 iv2i_dn_84 0 vcc vdd 0 bias
xiv2i_dn_84 iv2i_dn_84 iv2i_dn_84 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_84 0 vdd vdd 0 hold_84_6 pre_en_84_6 preset_84_6 c0_84_6 c1_84_6 c2_84_6 c3_84_6 c4_84_6 c5_84_6 c6_84_6 ipump_dn_84 vstatic_dn_84 vdd 0 charge_pump
vstatic_dn_84 vstatic_dn_84 force_6 0

.control
set num_threads=1
option method=trap reltol=1e-4
* only what the figures read, since storing every node of the ten pumps took over a third of the run
save v(vdd) i(vmeter_32_3) i(vmeter_32_6) i(vmeter_32_9) i(vmeter_84_3) i(vmeter_84_6) i(vmeter_84_9) v(up_32_3) v(up_32_6) v(up_32_9) v(up_84_3) v(up_84_6) v(up_84_9) v(dn_32_3) v(dn_32_6) v(dn_32_9) v(dn_84_3) v(dn_84_6) v(dn_84_9) i(vstatic_up_32) i(vstatic_dn_32) i(vstatic_up_84) i(vstatic_dn_84)

let tstop = 61n
let step = 0.5e-12
tran $&step $&tstop 0 5e-12
linearize v(vdd) i(vmeter_32_3) i(vmeter_32_6) i(vmeter_32_9) i(vmeter_84_3) i(vmeter_84_6) i(vmeter_84_9) v(up_32_3) v(up_32_6) v(up_32_9) v(up_84_3) v(up_84_6) v(up_84_9) v(dn_32_3) v(dn_32_6) v(dn_32_9) v(dn_84_3) v(dn_84_6) v(dn_84_9) i(vstatic_up_32) i(vstatic_dn_32) i(vstatic_up_84) i(vstatic_dn_84)
let points = length(time)
let finished = time[points - 1] ge 0.999 * tstop
let level = v(vdd)[0]

* offsets in the order of the ring source, zero first and last
let offsets = vector(12)
let offsets[0] = 0
let offsets[1] = 2
let offsets[2] = -2
let offsets[3] = 5
let offsets[4] = -5
let offsets[5] = 10
let offsets[6] = -10
let offsets[7] = 20
let offsets[8] = -20
let offsets[9] = 50
let offsets[10] = -50
let offsets[11] = 0
let cycles = length(offsets)

* every figure starts at a failing value and is written only from windows that measured
let gain_low = 0
let gain_high = 1000
let zero_worst = 1000
let drift_worst = 1000
let measured = 0
let gained = 0
foreach code 32 84
  let static_up = i(vstatic_up_$code)[0]
  let static_dn = -i(vstatic_dn_$code)[0]
  let icp = (static_up + static_dn) / 2
  let icp_ua = icp * 1e6
  let mismatch_pct = 100 * (static_up - static_dn) / icp
  echo "icp_ua_c$code = $&icp_ua"
  echo "static_mismatch_pct_c$code = $&mismatch_pct"

  foreach tag 3 6 9
    let charge = vector(cycles) * 0
    let fired = vector(cycles) * 0
    let cycle = 0
    while cycle < cycles
      let start = 1e-9 + (3 + cycle) * 4e-9 - 1.5e-9
      let window = (time gt start) * (time lt start + 4e-9)
      let charge[cycle] = mean(i(vmeter_{$code}_$tag) * window) * points * step
      let fired[cycle] = (vecmax(v(up_{$code}_$tag) * window) gt 0.5 * level) * (vecmax(v(dn_{$code}_$tag) * window) gt 0.5 * level)
      let cycle = cycle + 1
    end

    * gain of each offset in units of the static current, against a zero drawn straight between the two
    * zero cycles, so that a slow drift of the pump over the run does not tilt the small offsets
    let valid = finished * (mean(fired) gt 0.999) * (icp gt 1e-6)
    let zero = (charge[0] + charge[11]) / 2
    let gain = vector(cycles) * 0
    let cycle = 1
    while cycle < 11
      let baseline = charge[0] + (charge[11] - charge[0]) * cycle / 11
      let gain[cycle] = (charge[cycle] - baseline) / (icp * offsets[cycle] * 1e-12)
      let cycle = cycle + 1
    end
    let wide = gain[3,10]
    let low = 0
    let high = 1000
    let zero_ps = 1000
    let drift_ps = 1000
    if valid
      let low = vecmin(wide)
      let high = vecmax(wide)
      let zero_ps = zero / icp * 1e12
      let drift_ps = (charge[11] - charge[0]) / icp * 1e12
    else
      let gain = gain * 0
    end
    let cycle = 1
    foreach label p2 m2 p5 m5 p10 m10 p20 m20 p50 m50
      let value = gain[cycle]
      echo "gain_{$label}_c{$code}_v$tag = $&value"
      let cycle = cycle + 1
    end
    echo "gain_low_c{$code}_v$tag = $&low"
    echo "gain_high_c{$code}_v$tag = $&high"
    echo "zero_ps_c{$code}_v$tag = $&zero_ps"
    echo "zero_drift_ps_c{$code}_v$tag = $&drift_ps"

    * gain from the 0.6 V pumps, net charge at zero offset from all, worst of each
    if $tag = 6
      if gained = 0
        let gain_low = low
        let gain_high = high
      else
        if low lt gain_low
          let gain_low = low
        end
        if high gt gain_high
          let gain_high = high
        end
      end
      let gained = gained + 1
    end
    if measured = 0
      let zero_worst = zero_ps
      let drift_worst = drift_ps
    else
      if abs(zero_ps) gt abs(zero_worst)
        let zero_worst = zero_ps
      end
      if abs(drift_ps) gt abs(drift_worst)
        let drift_worst = drift_ps
      end
    end
    let measured = measured + 1
  end
end

echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "zero_charge_ps = $&zero_worst"
echo "zero_drift_ps = $&drift_worst"
.endc

.end
