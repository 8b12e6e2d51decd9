# MACSEL measurement package
