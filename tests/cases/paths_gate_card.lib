* Known-answer model card for tests/test_paths.py (hand-made): the gate-resistance entries of the
* kit's RF and standard NMOS cards at their values, and a subcircuit passing ngcon=2.
.model card_rf pspnqs103va       type          =  +1
+ level         =  103.60                      swgeo         =  1.0
+ lvaro         =  0.0                         wvaro         =  0.0
+ rint          =  1.3025e-11                  rvpoly        =  0.0
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * 40.0'
+ dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )+rfmode*(-1.5368e-08 +(ng<3 ? 4e-08 : 0) )'

.model card_std pspnqs103va      type          =  +1
+ level         =  103.60                      swgeo         =  1.0
+ rint          =  1.3025e-11

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b card_std w=w l=l nf='ng' mult='m' ngcon=2
.else
    Nsg13_lv_nmos d g s b card_rf w=w l=l nf='ng' mult='m' ngcon=2
.endif
.ends
