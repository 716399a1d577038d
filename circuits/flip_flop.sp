.subckt flip_flop d clk q vdd vss

* CLOCK BUFFERS
Nclknp clkn clk vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclknn clkn clk vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclkpp clkp clkn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclkpn clkp clkn vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* MASTER, OPEN WHILE CLK IS LOW
Nmastertn d clkn master vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmastertp d clkp master vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmasterinvp masterb master vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmasterinvn masterb master vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmasterfbp masterfp masterb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper only
Nmasterfbpc master clkn masterfp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmasterfbnc master clkp masterfn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmasterfbn masterfn masterb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* SLAVE, OPEN WHILE CLK IS HIGH
Nslavetn masterb clkp slave vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nslavetp masterb clkn slave vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nslaveinvp q slave vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ 3 fins: drives a mux or driver input
Nslaveinvn q slave vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nslavefbp slavefp q vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nslavefbpc slave clkp slavefp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nslavefbnc slave clkn slavefn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nslavefbn slavefn q vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* WIRE LOADS
Cw_clkn clkn vss {cwire*cfactor}
Cw_clkp clkp vss {cwire*cfactor}
Cw_master master vss {cwire*cfactor}
Cw_masterb masterb vss {cwire*cfactor}
Cw_masterfp masterfp vss {cwire*cfactor}
Cw_masterfn masterfn vss {cwire*cfactor}
Cw_slave slave vss {cwire*cfactor}
Cw_slavefp slavefp vss {cwire*cfactor}
Cw_slavefn slavefn vss {cwire*cfactor}
Cw_q q vss {cwire*cfactor}
.ends flip_flop
