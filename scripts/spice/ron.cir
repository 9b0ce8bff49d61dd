* R_on DC points of sg13_lv_nmos / sg13_lv_pmos (Static CMOS Design, section 4.2.1, eq. 4.3):
* 1 um wide, L = 0.13 um, |Vgs| = VDD, |Vds| = VDD and VDD/2. corner.spice sets models, vdd and temp.
.include corner.spice
.csparam vdd={vdd}
vgn gn 0 {vdd}
vdn dn 0 {vdd}
XN dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vsp sp 0 {vdd}
vdp dp 0 0
XP dp 0 sp sp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.control
* one line per DC point: device |Vds| |Id|, read by `fitsize-gates ron-fit`
op
let id_n = -i(vdn)
let id_p = i(vdp)
echo "POINT sg13_lv_nmos $&vdd $&id_n"
echo "POINT sg13_lv_pmos $&vdd $&id_p"
let vds_half = vdd/2
alter vdn dc = $&vds_half
alter vdp dc = $&vds_half
op
* vectors belong to the plot of the analysis before: define them again for this one
let vds_half = vdd/2
let id_n = -i(vdn)
let id_p = i(vdp)
echo "POINT sg13_lv_nmos $&vds_half $&id_n"
echo "POINT sg13_lv_pmos $&vds_half $&id_p"
.endc
.end
