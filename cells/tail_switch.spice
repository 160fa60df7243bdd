* tail_switch
.subckt tail_switch d bias en enb vss
xsink d gate vss vss sg13_lv_nmos w=20u l=1u ng=4
xpass bias en gate vss sg13_lv_nmos w=1u l=0.13u ng=1
xclamp gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
