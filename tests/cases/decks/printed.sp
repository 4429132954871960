Deck of the deck runner's tests
V1 a 0 1
R1 a 0 1k
.control
op
let gain = 2
let steps = vector(3)
print gain
print steps
echo "offset_mv = $offset"
.endc
.end
