* Tank coil lump
.subckt coil TANKP TANKN

* 20 nH with 5.45 ohm series loss, Q of 10 at 434 MHz
LCOIL TANKP MID 20n
RCOIL MID TANKN 5.45

.ends coil
