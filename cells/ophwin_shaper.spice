* ophwin shaper (placeholder)
.subckt ophwin_shaper SUM VIN_REP VBL OUT IB_SHP VDDA VSSA
.ends ophwin_shaper
