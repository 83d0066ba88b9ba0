* TESTER
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
iiref vdd iref 5u
vhi0 vhi0 0 1.4
rhi vhi0 vinj_hi 50

