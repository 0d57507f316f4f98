[[bench]]
name = "chain"
deck = "tests/cases/datasheet_chain.sp"

[[bench]]
name = "top"
deck = "tests/cases/datasheet_comp.sp"

[[bench]]
name = "model"
command = "tclsh model/fit.tcl"
