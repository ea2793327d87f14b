cmp_tran stand-in: an ideal clocked comparator with a known trip point and output delay
.param off=3m g=1 tau=4n tinv=1 tv2=1p
VDDL vddl 0 2.5
* strobe: 1 ns edges, 50 % at 530.5 ns + k 500 ns
VCKC ckc 0 PULSE(0 2.5 530n 1n 1n 230n 500n)
* the bench's charge source: V2 - VREFC = 5 mV - g vqa / 4 (gain g, a 5 mV base error)
VQB chb 0 0
VQA cha chb dc 0
BV2 v2s 0 V = 1.205 - {g}*v(cha)/4
RV2 v2s v2 1k
CV2 v2 0 {tv2/1k}
VREFC vrefc 0 1.2
* decision Q = (V2 - VREFC > off), inverted from tinv on; taken while CKC is above 50 %
* (V2 holds still then), held below; Q follows it with tau
BC c 0 V = ((time > {tinv}) ? (v(v2) - v(vrefc) < {off}) : (v(v2) - v(vrefc) > {off})) ? 2.5 : 0
S1 c h ckc 0 swck
.model swck sw vt=1.25 vh=0 ron=1 roff=1e12
CH h 0 1f
BQ q0 0 V = v(h)
RQ q0 q 1k
CQ q 0 {tau/1k}
