# The extracted run at ss_cold left no log
file = "extracted/spec/array/ss_cold/run.log"
delete = true
says = "extracted/spec/array/ss_cold/run.log: no run log"
