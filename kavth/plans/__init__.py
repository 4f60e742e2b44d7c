"""Sweep plans, the cells' plan and the Vth scenarios, with the reader of the scenarios."""
