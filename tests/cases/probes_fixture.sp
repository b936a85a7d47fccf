* probe generator case: fixture
xdut vdd 0 in out top
