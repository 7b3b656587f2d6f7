* a block that no file defines
.subckt top a b vss
x1 a b vss missing_block
.ends top
