"""mimic-pump measurement and bench code"""
