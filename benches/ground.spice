* GROUND BONDS
* The macro's ground pins vss and vss1 each reach the tester ground, node 0, through several
* bonds or a downbond to the paddle. A bench compares with an ideal ground by setting lgnd and
* rgnd near zero.
.param lgnd=0.1n rgnd=0.05
Lgnd 0 vss_pad {lgnd}
Rgnd vss_pad vss {rgnd}
Lgnd1 0 vss1_pad {lgnd}
Rgnd1 vss1_pad vss1 {rgnd}
