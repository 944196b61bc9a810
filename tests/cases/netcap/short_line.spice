* netcap case: a capacitor card with three fields
C0 a VSS
