# Furca

Furca digitises a photocurrent.

```
 iin --> integrator 1 --> integrator 2 --> comparator --> bit
```

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 8 MHz |

## Results

Not part of the datasheet.
