* static code pins for benches, each bit held at VSS or VDDD as a tie cell would hold it

.subckt code_bit Y VDDD VSS params: value=0 bit=0
.param level = {floor(value / 2**bit) - 2 * floor(value / 2**(bit + 1))}
rhigh Y VDDD {level > 0.5 ? 1 : 1e9}
rlow Y VSS {level > 0.5 ? 1e9 : 1}
.ends code_bit

.subckt code1 b0 VDDD VSS params: value=0
x0 b0 VDDD VSS code_bit value={value} bit=0
.ends code1

.subckt code3 b2 b1 b0 VDDD VSS params: value=0
x2 b2 VDDD VSS code_bit value={value} bit=2
x1 b1 VDDD VSS code_bit value={value} bit=1
x0 b0 VDDD VSS code_bit value={value} bit=0
.ends code3

.subckt code4 b3 b2 b1 b0 VDDD VSS params: value=0
x3 b3 VDDD VSS code_bit value={value} bit=3
x2 b2 VDDD VSS code_bit value={value} bit=2
x1 b1 VDDD VSS code_bit value={value} bit=1
x0 b0 VDDD VSS code_bit value={value} bit=0
.ends code4

* dcc is signed: pass value={dcc < 0 ? dcc + 64 : dcc}
.subckt code6 b5 b4 b3 b2 b1 b0 VDDD VSS params: value=0
x5 b5 VDDD VSS code_bit value={value} bit=5
x4 b4 VDDD VSS code_bit value={value} bit=4
x3 b3 VDDD VSS code_bit value={value} bit=3
x2 b2 VDDD VSS code_bit value={value} bit=2
x1 b1 VDDD VSS code_bit value={value} bit=1
x0 b0 VDDD VSS code_bit value={value} bit=0
.ends code6

.subckt code8 b7 b6 b5 b4 b3 b2 b1 b0 VDDD VSS params: value=0
x7 b7 VDDD VSS code_bit value={value} bit=7
x6 b6 VDDD VSS code_bit value={value} bit=6
x5 b5 VDDD VSS code_bit value={value} bit=5
x4 b4 VDDD VSS code_bit value={value} bit=4
x3 b3 VDDD VSS code_bit value={value} bit=3
x2 b2 VDDD VSS code_bit value={value} bit=2
x1 b1 VDDD VSS code_bit value={value} bit=1
x0 b0 VDDD VSS code_bit value={value} bit=0
.ends code8
