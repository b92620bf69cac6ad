# ASAP7 cells of the study, in Liberty terms
#
# drive scales the load index as the kit does (0.72 fF per unit of drive at the first point).

cell INVx1 {
  drive 1
  pins {
    A {direction input}
    Y {direction output function "(!A)"}
  }
}

cell NAND2xp33 {
  drive 0.5
  pins {
    A {direction input}
    B {direction input}
    Y {direction output function "(!(A * B))"}
  }
}

cell NAND3xp33 {
  drive 0.5
  pins {
    A {direction input}
    B {direction input}
    C {direction input}
    Y {direction output function "(!(A * B * C))"}
  }
}

# Cell sets and corners, which signoff/sets and signoff/<flavour>.toml repeat
cell_set sample {INVx1 NAND2xp33 NAND3xp33}
cell_set full {INVx1 NAND2xp33 NAND3xp33}

corner tt {vdd 0.7 temp 25}
