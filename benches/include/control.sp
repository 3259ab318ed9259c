* divtap bench control pins: buffer enabled, clamp released

vbiasen biasen_src 0 {vdd}
rbiasen biasen_src bias_en 200
vclamp clamp_src 0 0
rclamp clamp_src clamp 200
