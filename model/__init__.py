# MACSEL macromodel package
