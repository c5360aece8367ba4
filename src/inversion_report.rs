// Inversion report: a table a cell and one plot of slope against supply a library
