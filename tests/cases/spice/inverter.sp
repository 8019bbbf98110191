* sg13g2_inv_1 driving a capacitor, input rising after 200 ps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param cload=10f slew=50p
Vdd vdd 0 1.2
Va a 0 pwl(0 0 200p 0 '200p+slew' 1.2)
X1 y a vdd 0 sg13g2_inv_1
C1 y 0 'cload'
.save v(y) v(a) i(vdd)
.end
