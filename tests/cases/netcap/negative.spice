* netcap case: a negative capacitance
C0 a VSS -1f
