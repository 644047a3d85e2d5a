* ------------------------------------------------------------------------
* kalo_board.spice
* Board model: package, pad, coil and match into 50 ohm
* ------------------------------------------------------------------------
* Testbench fixture, not part of the IP. Ideal parts stand for the package
* and the off-chip components.
.subckt kalo_board board_vdd board_vss die_vdd die_vss die_rf out

* ---------------------------------------------------------------- package leads
* The 100 ohm across each lead stands for the lead's loss at high
* frequency. It damps the ringing of 1 nH against the die near 13 GHz,
* which would force tiny time steps, and changes the lead's impedance at
* 405 MHz by 0.03 % in magnitude (0.065 ohm in series).
lvdd  board_vdd vdd_lead  1n
rlvdd board_vdd vdd_lead  100
rvdd  vdd_lead  die_vdd   0.5
lvss  board_vss vss_lead  1n
rlvss board_vss vss_lead  100
rvss  vss_lead  die_vss   0.5
lrf   rf        rf_lead   1n
rlrf  rf        rf_lead   100
rrf   rf_lead   die_rf    0.5
cpad  die_rf    die_vss   0.1p

* ---------------------------------------------------------------- coil
* 18.7 ohm gives a Q of 30 at 405 MHz.
lcoil rf        coil      220n
rcoil coil      board_vdd 18.7

* ---------------------------------------------------------------- match
* C1 and C2 tune the tank to 405 MHz with about 40 fF on the die rf node
* and present 12 kohm from the match.
c1    rf        out       0.58p
c2    out       board_vss 3.7p
rload out       board_vss 50
.ends kalo_board
