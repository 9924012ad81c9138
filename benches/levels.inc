* eight levels at the centres of codes 42 149 259 426 597 764 874 981, or with fullscale=1
* the centres of codes 4 and 1019 in turn, 0.991 of full scale
.param vdd=1.8 dvdd=1.8 vref=1.2 fullscale=0
.param lsb={2*vref/1024} common={vref/2}
.param fullscale_low={(4.5-512)*lsb} fullscale_high={(1019.5-512)*lsb}
.param d1={fullscale ? fullscale_low : (42.5-512)*lsb} d2={fullscale ? fullscale_high : (149.5-512)*lsb}
.param d3={fullscale ? fullscale_low : (259.5-512)*lsb} d4={fullscale ? fullscale_high : (426.5-512)*lsb}
.param d5={fullscale ? fullscale_low : (597.5-512)*lsb} d6={fullscale ? fullscale_high : (764.5-512)*lsb}
.param d7={fullscale ? fullscale_low : (874.5-512)*lsb} d8={fullscale ? fullscale_high : (981.5-512)*lsb}

* pd released at 100 ns
vpd pd_source 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)

* each level changes between a sampling instant and the next track
vinp inp_source 0 pwl(0 {common+d1/2} 1.85u {common+d1/2} 1.86u {common+d2/2} 2.85u {common+d2/2}
+ 2.86u {common+d3/2} 3.85u {common+d3/2} 3.86u {common+d4/2} 4.85u {common+d4/2}
+ 4.86u {common+d5/2} 5.85u {common+d5/2} 5.86u {common+d6/2} 6.85u {common+d6/2}
+ 6.86u {common+d7/2} 7.85u {common+d7/2} 7.86u {common+d8/2})
vinn inn_source 0 pwl(0 {common-d1/2} 1.85u {common-d1/2} 1.86u {common-d2/2} 2.85u {common-d2/2}
+ 2.86u {common-d3/2} 3.85u {common-d3/2} 3.86u {common-d4/2} 4.85u {common-d4/2}
+ 4.86u {common-d5/2} 5.85u {common-d5/2} 5.86u {common-d6/2} 6.85u {common-d6/2}
+ 6.86u {common-d7/2} 7.85u {common-d7/2} 7.86u {common-d8/2})

.include $ROOT/benches/converter.inc
