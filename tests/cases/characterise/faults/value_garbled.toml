# A current whose digits are broken by a stray letter
file = "schematic/spec/array/tt/run.log"
replace = ["outn_ua_c7 = 1.1531112012e+01", "outn_ua_c7 = 1.15311l2012e+01"]
says = "outn_ua_c7 is not a number ('1.15311l2012e+01')"
