* edge_count: rising edges of clk, modulo 64, as a voltage of 0 to 63 on count
.subckt edge_count clk count
aclock [clk] [edge] sense
.model sense adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
abit0 bit0n edge null null bit0 bit0n toggle
abit1 bit1n bit0n null null bit1 bit1n toggle
abit2 bit2n bit1n null null bit2 bit2n toggle
abit3 bit3n bit2n null null bit3 bit3n toggle
abit4 bit4n bit3n null null bit4 bit4n toggle
abit5 bit5n bit4n null null bit5 bit5n toggle
.model toggle d_dff(ic=0)
abits [bit0 bit1 bit2 bit3 bit4 bit5] [count0 count1 count2 count3 count4 count5] weight
.model weight dac_bridge(out_low=0 out_high=1)
bcount count 0 v={v(count0)+2*v(count1)+4*v(count2)+8*v(count3)+16*v(count4)+32*v(count5)}
.ends edge_count
