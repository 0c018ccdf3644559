* ------------------------------------------------------------------
* sg13g2_moslv_parm.lib    Made-up PSP cards for the handcap tests
* ------------------------------------------------------------------

* nmos: no length or width offsets, LOV shortened by pre_layout = 0
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      swgeo         =  1.0                         swjunasym     =  0.0
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  0.0                         wot           =  0.0
+ dlq           =  0.0                         dwq           =  0.0
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxo' epsroxo       =  4.0
+ toxovo        =  '2e-09'                     lov           =  '1e-08 -((1-pre_layout)*5e-09 )'
+ cfrw          =  '1e-16 / ng'

* pmos: every offset set, oxide doubled by the corner
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      swgeo         =  1.0                         swjunasym     =  0.0
+ lvaro         =  2e-08                       lvarl         =  0.5                         lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  1e-08                       wot           =  5e-09
+ dlq           = -2e-08                       dwq           =  1e-08
+ toxo          =  '1e-09*sg13g2_lv_pmos_toxo' epsroxo       =  4.0
+ toxovo        =  '2e-09'                     lov           =  1e-08
+ cfrw          =  2e-16
