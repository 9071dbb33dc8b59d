"""Views written from the cells: LEF abstracts, xschem symbols, model parameters (not built yet)."""
