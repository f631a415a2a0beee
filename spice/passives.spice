* Lumped inductor and transformer models, Q a parameter (10 at 14 GHz)

* Half the loss sits in series and half across the winding, each alone
* giving 2q at 14 GHz, so Q stays near q from 10 to 18 GHz.
* 8.796459e10 is the angular frequency at 14 GHz.
.subckt ind_lumped a b l=1n q=10
.param rser={8.796459e10*l/(2*q)} rpar={2*q*8.796459e10*l}
Lwind a mid {l}
Rser mid b {rser}
Rpar a b {rpar}
.ends ind_lumped

* Winding l1 runs p1 to p2 and l2 s1 to s2, dotted at p1 and s1.
.subckt xfmr_lumped p1 p2 s1 s2 l1=0.125n l2=0.5n k=0.78 q=10
.param rser1={8.796459e10*l1/(2*q)} rpar1={2*q*8.796459e10*l1}
.param rser2={8.796459e10*l2/(2*q)} rpar2={2*q*8.796459e10*l2}
Lprim p1 pmid {l1}
Rser1 pmid p2 {rser1}
Rpar1 p1 p2 {rpar1}
Lsec s1 smid {l2}
Rser2 smid s2 {rser2}
Rpar2 s1 s2 {rpar2}
Kwind Lprim Lsec {k}
.ends xfmr_lumped
