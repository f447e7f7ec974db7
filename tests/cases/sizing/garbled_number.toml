# A garbled value where a number belongs
path = "vcm"
value = "abc"
says = "vcm must be a number, not 'abc'"
