Deck of the deck runner's tests without a control block
V1 a 0 1
R1 a 0 1k
.op
.end
