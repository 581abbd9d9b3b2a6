"""Measurements that the bresar benches print as figures."""
