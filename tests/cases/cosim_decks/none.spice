* deckcheck case: no d_cosim at all (must fail)
r1 a 0 1k
.end
