# Test inputs written by the project
- `garbled.wrdata`: an ngspice `wrdata` file with a short row and a non-number; every reader must refuse it.
