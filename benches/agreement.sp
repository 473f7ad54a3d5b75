* Sixteen DC levels through the whole converter, for the model agreement

.include common/converter.inc

* levels at code centres 63 LSB apart, so the low bits differ from level to level
.param lsb = {1.8/1024}
.param cm = 0.45
.param d0 = {-472.5*lsb}
.param d1 = {-409.5*lsb}
.param d2 = {-346.5*lsb}
.param d3 = {-283.5*lsb}
.param d4 = {-220.5*lsb}
.param d5 = {-157.5*lsb}
.param d6 = {-94.5*lsb}
.param d7 = {-31.5*lsb}
.param d8 = {31.5*lsb}
.param d9 = {94.5*lsb}
.param d10 = {157.5*lsb}
.param d11 = {220.5*lsb}
.param d12 = {283.5*lsb}
.param d13 = {346.5*lsb}
.param d14 = {409.5*lsb}
.param d15 = {472.5*lsb}

.include common/dc_conversions.inc

.end
