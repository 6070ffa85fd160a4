ophwin model bench: the Verilog-A model
.control
pre_osdi @OSDI@
.endc

@INSTANCES@

Vvbl vbl_src 0 0.3
Rvbl vbl_src VBL 10k
Cvbl VBL 0 2p
Vthl thl_src 0 @VTHL@
Rthl thl_src VTHL 10k
Cthl VTHL 0 2p
Vthh thh_src 0 @VTHH@
Rthh thh_src VTHH 10k
Cthh VTHH 0 2p
Vcode3 CODE3 0 0
Vcode2 CODE2 0 0
Vcode1 CODE1 0 0
Vcode0 CODE0 0 0
Vstrobe STROBE 0 0

.param electron = 1.602176634e-19
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @MAXSTEP@
wrdata @DATA@ @SAVED@
.endc
.end
