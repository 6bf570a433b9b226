.subckt pomba VDD VSS CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TEST ITEST VTAIL VCASC READY

xsequencer VDD VSS CLK RST_N EN TEST EN_BIAS STR BUF_EN READY sequencer
xcore VDD VSS EN_BIAS STR BUF_EN EN TRIM0 TRIM1 TRIM2 TRIM3 TEST ITEST VTAIL VCASC pomba_core

cwire_en_bias EN_BIAS VSS 20f
cwire_str STR VSS 20f
cwire_buf_en BUF_EN VSS 20f

.ends pomba
