* complement of the trim code for the i banks and the q banks' holds
.subckt trim_complement trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd vss
xn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5 trimb5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp5 trimb5 trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_complement
