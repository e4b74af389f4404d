# Model output spectrum of the power case

Recorded by tools/record_run.py from `signoff sim tools/model_records.toml model_spectrum --corner tt,slow,fast -j 3 --out build/model-spectrum` at commit 1f5bcbd. The run FAILED with exit status 1.

```
model_spectrum tt: the command of bench model_spectrum exited with 1: model spectrum: no figure: record too short for a spectrum; see build/model-spectrum/spec/model_spectrum/tt/command.log
model_spectrum slow: the command of bench model_spectrum exited with 1: model spectrum: no figure: record too short for a spectrum; see build/model-spectrum/spec/model_spectrum/slow/command.log
model_spectrum fast: the command of bench model_spectrum exited with 1: model spectrum: no figure: record too short for a spectrum; see build/model-spectrum/spec/model_spectrum/fast/command.log
Not a sign-off. Schematic of iref, bota, squarer, cci, replica and 3 more; runs in build/model-spectrum/spec
```
