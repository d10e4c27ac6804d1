.subckt huaca_rail VIN VDDL VSS LX VOUT VREF CLK32K PD DVS
+ TON5 TON4 TON3 TON2 TON1 TON0 GTRIM3 GTRIM2 GTRIM1 GTRIM0 READY MODE1 MODE0

* reference and detector
xbias VDDL VSS PD nbias pbias biasok bias
xdet VDDL VSS PD VOUT VREF nbias pbias GTRIM0 GTRIM1 GTRIM2 GTRIM3 det ctdet

* decision and on-time
xcmp VDDL VSS cmpclk VOUT VREF cmp done sa_comp
xcmpf VDDL VSS cmpclkb VOUT VREF cmpf donef sa_band fingers=75
xcmph VDDL VSS cmpclkb VOUT VREF cmph doneh sa_band fingers=33
xos VDDL VSS osrun code0 code1 code2 code3 code4 code5 osend oneshot

* pulse path and mode controller, behind the power-down header
xapg VDDL VSS PD biasok CLK32K det DVS cmp done osend zcd paceend
+ cmpclk hson lson osrun zcden pacerun wake rstb vddsw
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0
+ code5 code4 code3 code2 code1 code0 READY MODE1 MODE0
+ cmpf donef cmph doneh cmpclkb full half apg
xmc vddsw VSS CLK32K rstb det DVS cmp wake full half TON5 TON4 TON3 TON2 TON1 TON0
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0 mc
xpace VDDL VSS pacerun paceend pacer

* power stage
xlshs VDDL VIN VSS hson hsreq lvshift
xlsls VDDL VIN VSS lson lsreq lvshift
xhsd VIN VSS hsreq gls ghs hs_drv
xlsd VIN VSS lsreq ghs gls ls_drv
xsw VIN VSS LX ghs gls pswitch
xzcd VDDL VIN VSS LX gls zcden zcd zcd

* wire estimates, sense lines across the macro
cwvout VOUT VSS 60f
cwvref VREF VSS 40f
cwcmpclk cmpclk VSS 10f
cwcmpclkb cmpclkb VSS 10f
.ends huaca_rail
