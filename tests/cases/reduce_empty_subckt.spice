* empty_subckt, extracted by Magic
.subckt empty_subckt d g s avss
.ends empty_subckt
