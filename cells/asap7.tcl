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

cell AOI22xp5 {
  drive 0.5
  pins {
    A1 {direction input}
    A2 {direction input}
    B1 {direction input}
    B2 {direction input}
    Y {direction output function "(!((A1 * A2) + (B1 * B2)))"}
  }
}

cell XNOR2xp5 {
  drive 0.5
  pins {
    A {direction input}
    B {direction input}
    Y {direction output function "((A * B) + (!A * !B))"}
  }
}

cell MAJIxp5 {
  drive 0.5
  pins {
    A {direction input}
    B {direction input}
    C {direction input}
    Y {direction output function "(!((A * B) + (A * C) + (B * C)))"}
  }
}

cell FAx1 {
  drive 1
  pins {
    A {direction input}
    B {direction input}
    CI {direction input}
    CON {direction output function "(!((A * B) + (A * CI) + (B * CI)))"}
    SN {direction output function "((A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI))"}
  }
}

cell BUFx8 {
  drive 8
  pins {
    A {direction input}
    Y {direction output function "(A)"}
  }
}

# Cell sets and corners, which signoff/sets and signoff/<flavour>.toml repeat
cell_set sample {INVx1 NAND2xp33 NAND3xp33 BUFx8}
cell_set full {INVx1 NAND2xp33 NAND3xp33 BUFx8}

corner tt {vdd 0.7 temp 25}
