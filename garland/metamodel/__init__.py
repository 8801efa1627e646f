"""Behavioural view of gt_ota"""
