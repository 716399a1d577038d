.subckt preamp in vref cal en nbias outp outn vdd vss

* INPUT SELECT
Npadn gate calb in vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: pad path pole well above 50 GHz
Npadp gate cal in vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncaln gate cal vref vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as the pad path, so the trim sees the gate's kick settle as the map does
Ncalp gate calb vref vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncalinvp calb cal vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncalinvn calb cal vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* DEGENERATED PAIR
* Split tails keep the degeneration resistor free of dc drop. Their mismatch adds 2.2 mV sigma, so the resistive share of the gain is held to 40%.
Ninput outn gate sourcen vss nmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ 40 fins: pair offset sigma 3.4 mV
Nreference outp vref sourcep vss nmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Rdegen sourcen sourcep {573*rfactor}
Ntailn sourcen tailgate vss vss nmos_lvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)} $ 15x nbias: 150 uA
Ntailp sourcep tailgate vss vss nmos_lvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}

* LOADS
* Each output sees 740 ohm from a 0.614 V divider, which sets the common mode near 0.515 V without an output sink.
Rupn vdd outn {841*rfactor}
Rupp vdd outp {841*rfactor}
Rdownn outn foot {6.0e3*rfactor}
Rdownp outp foot {6.0e3*rfactor}
Nfoot foot en vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ carries common-mode current only

* ENABLE
* The tail gate is switched instead of the tail source, to keep the tail's headroom.
Npass tailgate en nbias vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Noff tailgate enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* The single-ended input swings the sources, which kicked the tail gate through the tails'
* Cgd; behind Npass it recovered over hundreds of ps, so the outputs' common mode at a sample
* still carried the bit before by 4 mV. 200 fF holds the gate, and the tail currents, still.
Ctailgate tailgate vss {200e-15*cfactor}
Neninvp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Neninvn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* WIRE LOADS
Cw_gate gate vss {cwire*cfactor}
Cw_calb calb vss {cwire*cfactor}
Cw_enb enb vss {cwire*cfactor}
Cw_tailgate tailgate vss {cwire*cfactor}
Cw_sourcen sourcen vss {cwire*cfactor}
Cw_sourcep sourcep vss {cwire*cfactor}
Cw_foot foot vss {cwire*cfactor}
Cw_outn outn vss {cwire*cfactor}
Cw_outp outp vss {cwire*cfactor}

.ends
