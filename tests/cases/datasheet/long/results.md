# Long runs of the model

| run | INL |
|---|---|
| frame | 0.05 mV |
