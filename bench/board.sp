* board parts outside the macro

.subckt board LX VOUT VIN VDDL VREF VINSRC VDDLSRC VREFSRC VSS
* inductor, core loss across it, copper in series
lmain LX nl 4.7u
rcore LX nl 890
rdcr nl VOUT 0.5

* output capacitor
cout VOUT nc 470n
resr nc VSS 10m

* supplies and reference through their source impedances
rvin VINSRC VIN 0.2
cvin VIN VSS 1u
rvddl VDDLSRC VDDL 1
cvddl VDDL VSS 100n
rvref VREFSRC VREF 1k
cvref VREF VSS 10p
.ends board
