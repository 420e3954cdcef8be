# appended to the slice technology by the lclayout test: lclayout then draws and routes well taps
routing_layers[l_nplus] = ""
routing_layers[l_pplus] = ""
