* KUTAL bench load: the switch quad and the trim pins
.param code=4

* switch quad in one LO state, IF side 500 ohm differential and 0.5 pF a side
XQa outp vdd ifp 0 sg13_lv_nmos w=40u l=0.13u ng=20
XQb outp 0 ifn 0 sg13_lv_nmos w=40u l=0.13u ng=20
XQc outn vdd ifn 0 sg13_lv_nmos w=40u l=0.13u ng=20
XQd outn 0 ifp 0 sg13_lv_nmos w=40u l=0.13u ng=20
Rif ifp ifn 500
Cifp ifp 0 0.5p
Cifn ifn 0 0.5p

* trim pins at {code}, logic levels that follow vdd through a ramp
Et2 trim2 0 vdd 0 {floor(code/4)}
Et1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et0 trim0 0 vdd 0 {code - 2*floor(code/2)}
