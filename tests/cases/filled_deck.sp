filled deck
* A deck for the fill tests, with one parameter set twice.

.param temp = 27
.param length = 0.5u
.param twice = 1
.param twice = 2

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerRES.lib res_wcs
.end
