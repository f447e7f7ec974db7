# A group of no stages
path = "groups.2.stages"
value = 0
says = "groups[2] must be {bit: 2, stages: a whole number}"
