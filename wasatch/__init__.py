"""Wasatch-Unroll receiver slice: benches, measurements and link budget"""
