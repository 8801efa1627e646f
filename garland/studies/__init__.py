"""Studies run by hand for the datasheets"""
