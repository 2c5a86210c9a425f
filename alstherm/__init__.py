"""alstherm_dem: models, readings and bench scripts of the substrate-PNP temperature front end."""
