.subckt coil a b l=10n
.param qinv=0.1 wlo={2*3.14159265*0.95e9} whi={2*3.14159265*2.0e9}
rser a mid {qinv*l*wlo*whi/(wlo+whi)}    $ series loss, Q of 10 at 0.95 GHz
lcoil mid b {l}
rpar a b {l*(wlo+whi)/qinv}              $ parallel loss, Q of 10 at 2.0 GHz
.ends coil
