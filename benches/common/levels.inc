* rails and tester levels; thresholds parked above any pulse
Vddp vddp_src 0 {vdd_pre}
Vdda vdda_src 0 {vdd}
Vvbl vbl_src 0 0.3
Vthl thl_src 0 1.5
Vthh thh_src 0 1.5
