* divtap bench supply

vdd vdd 0 {vdd}
