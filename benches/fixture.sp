* KUTAL bench fixture: source, pin probes and chokes, with the load and trim pins of load.sp
* source, 25 ohm a side at 290 K
* ngspice 45 takes a resistor's temp= for its noise as degrees above 27 C at every circuit
* temperature, so -10.15 is what gives 290 K.
Ebp srcp 0 emf 0 0.5
Ebn srcn 0 emf 0 -0.5
Rsp srcp ap 25 temp=-10.15
Rsn srcn an 25 temp=-10.15
Cbp ap bp 2n
Cbn an bn 2n

* pin current probes
Vip bp inp 0
Vin bn inn 0

* chokes, the Q-10 model unless choke_rdc is zero or more (an ideal 200 nH with that resistance)
.param choke_rdc=-1
Xchp inp vdd coil_q10 l=200n rdc={choke_rdc}
Xchn inn vdd coil_q10 l=200n rdc={choke_rdc}

.include load.sp
