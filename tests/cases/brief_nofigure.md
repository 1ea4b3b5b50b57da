> Binding rows for the core, at 1.2 V:
> - |R12| tuning ratio between codes 1 and 15.
