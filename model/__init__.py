"""Error model of the incline-hold stage"""
