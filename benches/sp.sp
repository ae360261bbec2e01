* sp.sp  SPDT S-parameters over both bands and both switch states

* ------------------------------------------------------------------------------
* Ports, 50 Ohm
* ------------------------------------------------------------------------------

Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vtx  tx  0 dc 0 ac 1 portnum 2 z0 50
Vrx  rx  0 dc 0 ac 1 portnum 3 z0 50

* ------------------------------------------------------------------------------
* TX branch: line, node with stub and feed, extracted branch, block link
* ------------------------------------------------------------------------------

XLtx  ant    ntx   0 duris_line_tx
XStx  ntx    stx   0 duris_stub_tx
XFtx  ntx    dtx     duris_feed_tx
XBtx  ntx    dtx   stx ptx ctltx 0 duris_branch_tx
XKtx  ptx    tx      duris_link_tx

* ------------------------------------------------------------------------------
* RX branch
* ------------------------------------------------------------------------------

XLrx  ant    nrx   0 duris_line_rx
XSrx  nrx    srx   0 duris_stub_rx
XFrx  nrx    drx     duris_feed_rx
XBrx  nrx    drx   srx prx ctlrx 0 duris_branch_rx
XKrx  prx    rx      duris_link_rx

* ------------------------------------------------------------------------------
* Controls, TX path on: the TX shunt array off and the RX one on
* ------------------------------------------------------------------------------

.param tx_on = 1
Vctltx ctltx 0 dc {vdd * (1 - tx_on)}
Vctlrx ctlrx 0 dc {vdd * tx_on}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 71 to 86 GHz in 0.5 GHz steps; the figures keep the two bands alone, and
* acsk compares all nine S-parameters
sp lin 31 71e9 86e9
wrdata sp_tx.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* RX path on
alterparam tx_on = 0
reset
sp lin 31 71e9 86e9
wrdata sp_rx.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc

.end
