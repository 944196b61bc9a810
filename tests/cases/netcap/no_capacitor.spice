* netcap case: no capacitor at all
R0 a b 10
