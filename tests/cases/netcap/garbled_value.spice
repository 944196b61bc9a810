* netcap case: a capacitor whose value is not a number
C0 a VSS 1fx
