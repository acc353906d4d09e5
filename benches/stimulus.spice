* BUCS testbench stimulus

.include $ROOT/ip/bucs_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro alone on vmacro
vmacro vdd 0 {vdd}
vdigital vddd 0 {vdd}

* trim code through 1 kohm from a rail, code set by the deck
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
vrail0 rail0 0 {vdd*bit0}
vrail1 rail1 0 {vdd*bit1}
vrail2 rail2 0 {vdd*bit2}
vrail3 rail3 0 {vdd*bit3}
vrail4 rail4 0 {vdd*bit4}
rcode0 code0 rail0 1k
rcode1 code1 rail1 1k
rcode2 code2 rail2 1k
rcode3 code3 rail3 1k
rcode4 code4 rail4 1k

* en through a kit buffer, rising at en_rise
* A deck that stays in standby sets en_rise later than its run.
venin enin 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
xenbuf en enin vddd 0 sg13g2_buf_1

* band pin through 1 kohm from a rail, level from the configuration's setting
vbandrail bandrail 0 {vdd*band}
rband band bandrail 1k

xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top

* outputs into flip-flop D pins, clock held low by a kit buffer
xffdout qdout qdoutn clk dout vddd vddd 0 sg13g2_dfrbp_1
xffcd qcd qcdn clk cd vddd vddd 0 sg13g2_dfrbp_1
xclkbuf clk clkin vddd 0 sg13g2_buf_1
vclkin clkin 0 0

* rfin from a 500 ohm source with no carrier
vsource source 0 0
rsource source rfin 500

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
