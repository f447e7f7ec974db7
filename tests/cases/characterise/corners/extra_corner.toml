# A corner of which the good pair holds no run
include = "tests/cases/characterise/corners/tt_first.toml"

[[corner]]
name = "ff_hot"
