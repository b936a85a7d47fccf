* current source generator case: fixture of the pair
xdut 0 a b pair
