* toy upper level
