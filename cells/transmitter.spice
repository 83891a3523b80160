.subckt transmitter VDD VSS EN KEY VTUNE RFOUT

* CONTROL
xenable EN KEY eni enb kick rst rstb keyon keyoff VDD VSS enable
xbias eni enb ivco ilo imix idrv VDD VSS bias

* CARRIER AND CHIP CLOCK
xvco VTUNE eni enb kick ivco tankp tankn VDD VSS vco
xlo tankp tankn eni enb ilo lop lon VDD VSS lo_buffer
xdiv tankp tankn rst eni enb ck VDD VSS divider
xlfsr ck rst d db VDD VSS lfsr

* MIXER, KEY SWITCH AND DRIVER
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb RFOUT VDD VSS core

* TOP-LEVEL ROUTING
cw_tankp tankp VSS 8f    ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn VSS 8f    ; tank to LO buffer and divider, 60 um of M5
cw_lop lop VSS 6f        ; LO buffer to mixer, 50 um of M4
cw_lon lon VSS 6f        ; LO buffer to mixer, 50 um of M4
cw_ck ck VSS 4f          ; divider to LFSR, 30 um of M2
cw_d d VSS 10f           ; LFSR drivers to mixer quad, 80 um of M3
cw_db db VSS 10f         ; LFSR drivers to mixer quad, 80 um of M3
cw_rst rst VSS 6f        ; enable to divider and LFSR, 50 um of M2
cw_keyon keyon VSS 5f    ; enable to key switch, 40 um of M2
cw_keyoff keyoff VSS 5f  ; enable to key switch, 40 um of M2
cw_bias ivco VSS 4f      ; bias branches, 30 um of M2 each
cw_bias_lo ilo VSS 4f
cw_bias_mix imix VSS 4f
cw_bias_drv idrv VSS 4f
cw_fb fb VSS 2f          ; driver loop, FBO to FBI, 20 um of M2
.ends
