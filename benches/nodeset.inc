* starting guess for the operating point
* newton's first step from zero finds every npn13G2 at zero current, where the kit's self-heating model
* gives nan, and the stepping that follows fails for some netlists. coreop still proves the start without it
.nodeset v(xdut.xcore.xbias.base)=0.7 v(xdut.xcore.bias1)=0.9 v(xdut.xcore.bias2)=0.9 v(xdut.base)=0.88
.nodeset v(xdut.col1)={vdd-0.02} v(xdut.col2)={vdd-0.02}
