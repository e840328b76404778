"""Measurements that turn ngspice output into the waltz-tank figures."""
