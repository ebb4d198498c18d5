* a bench without the block
V1 a 0 1
.end
