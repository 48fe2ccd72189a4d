* tig_array: eight tiles in a closed loop with the trigger, start and stop buses

.include tig_tile.spice

.subckt tig_array vdd vss tb fl flb vbnf vbpf vbns vbps busa busb inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7

* tiles, each its own instance so that each draws its own mismatch
xt0 vdd vss f7 s7 f0 s0 tb inj0 tapa0 tapb0 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt1 vdd vss f0 s0 f1 s1 tb inj1 tapa1 tapb1 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt2 vdd vss f1 s1 f2 s2 tb inj2 tapa2 tapb2 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt3 vdd vss f2 s2 f3 s3 tb inj3 tapa3 tapb3 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt4 vdd vss f3 s3 f4 s4 tb inj4 tapa4 tapb4 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt5 vdd vss f4 s4 f5 s5 tb inj5 tapa5 tapb5 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt6 vdd vss f5 s5 f6 s6 tb inj6 tapa6 tapb6 fl flb vbnf vbpf vbns vbps busa busb tig_tile
xt7 vdd vss f6 s6 f7 s7 tb inj7 tapa7 tapb7 fl flb vbnf vbpf vbns vbps busa busb tig_tile

* estimated wire loads, until the array is drawn
* loop links of equal length, the last one folded back like the others
cwf0 f0 vss 3f
cws0 s0 vss 3f
cwf1 f1 vss 3f
cws1 s1 vss 3f
cwf2 f2 vss 3f
cws2 s2 vss 3f
cwf3 f3 vss 3f
cws3 s3 vss 3f
cwf4 f4 vss 3f
cws4 s4 vss 3f
cwf5 f5 vss 3f
cws5 s5 vss 3f
cwf6 f6 vss 3f
cws6 s6 vss 3f
cwf7 f7 vss 3f
cws7 s7 vss 3f
* buses along eight tiles
cwtb tb vss 30f
cwfl fl vss 30f
cwflb flb vss 30f
cwba busa vss 30f
cwbb busb vss 30f
* bias lines
cwvbnf vbnf vss 30f
cwvbpf vbpf vss 30f
cwvbns vbns vss 30f
cwvbps vbps vss 30f

.ends tig_array
