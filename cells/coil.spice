* Tank coil lump
.subckt coil TANKP TANKN warp=1

* 20 nH with 5.45 ohm series loss, Q of 10 at 434 MHz
* warp scales the inductance for a bench that pre-warps a fixed time step
LCOIL TANKP MID {20n*warp}
RCOIL MID TANKN 5.45

.ends coil
