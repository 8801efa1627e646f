"""Own checks that signoff does not make"""
