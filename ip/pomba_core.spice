.subckt pomba_core VDD VSS EN_BIAS STR BUF_EN EN TRIM0 TRIM1 TRIM2 TRIM3 TEST ITEST VTAIL VCASC

xreference VDD VSS EN_BIAS TRIM0 TRIM1 TRIM2 TRIM3 VBP reference
xbias_mirror VDD VSS EN_BIAS TEST VBP VREP VCASC_IN VBN_IN ITEST bias_mirror
xhold VDD VSS STR VREP VBUF VHOLD VCASC_IN VCASC VBN_IN VBN hold
xbuffer VDD VSS BUF_EN VHOLD VBUF VBN VBUF buffer
xgating VDD VSS EN VBUF VTAIL gating

* estimated wiring until the layout exists
cwire_vbp VBP VSS 20f
cwire_vrep VREP VSS 20f
cwire_vcasc_in VCASC_IN VSS 20f
cwire_vbn_in VBN_IN VSS 20f
cwire_vhold VHOLD VSS 20f
cwire_vbn VBN VSS 20f
cwire_vbuf VBUF VSS 20f
cwire_vtail VTAIL VSS 50f
cwire_vcasc VCASC VSS 50f

.ends pomba_core
