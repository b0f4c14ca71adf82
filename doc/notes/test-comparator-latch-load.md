# Comparator: offset from the output latch load

## 1. Design

The comparator is a pMOS-input StrongARM whose outputs (OD, OR) are pulled low while STROBE is low. During evaluation the side with the lower input gate voltage rises first, and a set-reset latch holds FLAG until the next strobe.

## 2. Failed attempt

In the first cut OD and OR drove a NOR latch directly. With VREF at 0.45 V and VDET stepped between 0.452 V and 0.448 V from one strobe to the next, FLAG stayed high on every strobe at tt. A VDET below VREF by 2 mV never cleared it.

## 3. Cause

Each output saw the gates of one NOR input, but the pMOS of that input sat either on a conducting or on a floating stack node, depending on the state of the latch. The two outputs therefore carried different capacitance, and the difference followed the stored FLAG. This acts as an offset of more than 2 mV that holds the previous decision.

## 4. Fix

OD and OR now drive equal inverters, and the inverter outputs drive a NAND latch (ORB low sets FLAG). Both regeneration nodes see the same load whatever the latch holds. The same 2 mV steps then give FLAG high, low, high, low on four strobes at tt.
