# MACSEL records on the model
