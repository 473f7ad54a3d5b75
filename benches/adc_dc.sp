* Eight DC levels through the whole converter

.include common/converter.inc

* levels in LSB at code centres, each converted a quarter LSB either side
.param lsb = {1.8/1024}
.param cm = 0.45
.param d0 = {(-455.5 - 0.25)*lsb}
.param d1 = {(-455.5 + 0.25)*lsb}
.param d2 = {(-325.5 - 0.25)*lsb}
.param d3 = {(-325.5 + 0.25)*lsb}
.param d4 = {(-195.5 - 0.25)*lsb}
.param d5 = {(-195.5 + 0.25)*lsb}
.param d6 = {(-65.5 - 0.25)*lsb}
.param d7 = {(-65.5 + 0.25)*lsb}
.param d8 = {(65.5 - 0.25)*lsb}
.param d9 = {(65.5 + 0.25)*lsb}
.param d10 = {(195.5 - 0.25)*lsb}
.param d11 = {(195.5 + 0.25)*lsb}
.param d12 = {(325.5 - 0.25)*lsb}
.param d13 = {(325.5 + 0.25)*lsb}
.param d14 = {(455.5 - 0.25)*lsb}
.param d15 = {(455.5 + 0.25)*lsb}

.include common/dc_conversions.inc

.end
