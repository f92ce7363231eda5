* Bench driver

.subckt drv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4 $ drive of a small logic gate
Np out in vdd vdd pmos_lvt l=20n nfin=4 $ same fins as the nmos
.ends drv
