* eight levels at the centres of codes 42 149 259 426 597 764 874 981
.param vdd=1.8 dvdd=1.8 vref=1.2
.param lsb={2*vref/1024} common={vref/2}
.param d1={(42.5-512)*lsb} d2={(149.5-512)*lsb} d3={(259.5-512)*lsb} d4={(426.5-512)*lsb}
.param d5={(597.5-512)*lsb} d6={(764.5-512)*lsb} d7={(874.5-512)*lsb} d8={(981.5-512)*lsb}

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
