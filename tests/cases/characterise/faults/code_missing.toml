# A run that printed no current for code 17 of the second mirror
file = "extracted/spec/array/ss_cold/run.log"
drop = "outn_ua_c17 ="
says = "extracted/spec/array/ss_cold/run.log: no figure outn_ua_c17"
