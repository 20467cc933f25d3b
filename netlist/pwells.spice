*------------------------------------------------------------
* pwells.spice   Isolated p-well junctions to the deep n-well
*------------------------------------------------------------
.include ../build/models/wv_pw2dn.spice

* Each p-well is an estimate of its drawn area, in um2 and um.
.subckt wv_pwell PW DNW area=100 perim=40
xjunction PW DNW wv_pw2dn area={area} perim={perim}
.ends wv_pwell
