/*
 * osdi_limit.c: the kit's BSIM-CMG (OSDI) evaluated with Newton voltage limiting, for ngspice.
 *
 * Why (Jarlo design review of the first whole loop, WL-1): ngspice gives OSDI devices no voltage limiting,
 * and the kit's bsimcmg.osdi exports no limit table. In a large deck one Newton iterate can put tens of
 * volts on a small node (a detector's stack node, a TSPC node); BSIM-CMG then returns NaN, every retry at
 * a smaller step starts from that NaN, and the run ends "timestep too small".
 *
 * What this library does: it is an OSDI object that ngspice loads in place of the kit's file. At load it
 * opens the kit's bsimcmg.osdi (path from JARLO_KIT_OSDI, else $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi),
 * copies every exported table of it byte for byte (so the descriptor, parameters, natures and version are
 * the kit's), and replaces three function pointers of the descriptor:
 *   eval, load_spice_rhs_dc, load_spice_rhs_tran.
 * Each replacement clamps the instance's node voltages (those in volts) in the previous Newton solution to
 * [LIM_LO, LIM_HI], a window that holds every real node voltage of Jarlo's decks (supplies 0.665-0.735 V),
 * calls the kit's function, and puts the solution back. When anything was clamped, eval adds
 * EVAL_RET_FLAG_LIM to its return, so ngspice counts the iteration as not converged and never accepts a
 * clamped iterate: a converged answer is the kit model's own. The load functions clamp the same way, so
 * the right-hand side is linearised about the point at which the model was evaluated.
 * In transient evaluations it also clears CALC_OP and CALC_NOISE: operating-point outputs and noise
 * densities are not used in a transient, and computing them costs about a tenth of the run time.
 *
 * It changes the shared solution vector in place for the length of one call, so it needs ngspice on one
 * thread (`set num_threads=1`, as every Jarlo bench sets). bench/test_osdi_limit.py shows that converged
 * answers equal the kit model's.
 *
 * The few OSDI declarations below are written here from the OSDI interface (ngspice's osdi.h, version
 * 0.4/0.5): only the descriptor's leading fields up to load_spice_rhs_tran are needed, and they are the same
 * in both versions. The descriptor itself is copied whole (OSDI_DESCRIPTOR_SIZE bytes).
 *
 * Build: gcc -O2 -shared -fPIC -o build/osdi/bsimcmg_lim.osdi sim/osdi_limit.c -ldl   (the Makefile's rule)
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <link.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#define LIM_LO (-0.35)
#define LIM_HI 1.1

/* sim-info flags and eval return flags of the OSDI interface */
#define CALC_NOISE 16u
#define CALC_OP 32u
#define ANALYSIS_TRAN 8192u
#define EVAL_RET_FLAG_LIM 1u

typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off;
    uint32_t react_residual_off;
    uint32_t resist_limit_rhs_off;
    uint32_t react_limit_rhs_off;
    _Bool is_flow;
} Node;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, SimInfo *info);
typedef void (*rhs_dc_fn)(void *inst, void *model, double *dst, double *prev_solve);
typedef void (*rhs_tran_fn)(void *inst, void *model, double *dst, double *prev_solve, double alpha);

/* The descriptor's leading fields, in the interface's order. */
typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    eval_fn eval;
    void *load_noise;
    void *load_residual_resist;
    void *load_residual_react;
    void *load_limit_rhs_resist;
    void *load_limit_rhs_react;
    rhs_dc_fn load_spice_rhs_dc;
    rhs_tran_fn load_spice_rhs_tran;
} DescriptorHead;

/* ---- the exported tables: the kit's, copied at load ---------------------------------------------------- */
#define TABLE_BYTES 65536
uint32_t OSDI_VERSION_MAJOR;
uint32_t OSDI_VERSION_MINOR;
uint32_t OSDI_NUM_DESCRIPTORS;
uint32_t OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN;
uint32_t OSDI_DISCIPLINES_LEN;
uint32_t OSDI_ATTRIBUTES_LEN;
_Alignas(64) unsigned char OSDI_DESCRIPTORS[TABLE_BYTES];
_Alignas(64) unsigned char OSDI_NATURES[TABLE_BYTES];
_Alignas(64) unsigned char OSDI_DISCIPLINES[TABLE_BYTES];
_Alignas(64) unsigned char OSDI_ATTRIBUTES[TABLE_BYTES];
/* ngspice writes its log callback here; it is handed on to the kit's library before every call */
void *osdi_log;

static void **kit_log;
static eval_fn kit_eval;
static rhs_dc_fn kit_rhs_dc;
static rhs_tran_fn kit_rhs_tran;
static const DescriptorHead *head;  /* our copy of the descriptor */
static unsigned char *is_volt;      /* per node: 1 if its unit is the volt */
static unsigned long n_evals, n_limited, n_limited_tran; /* counts, printed at exit with JARLO_OSDI_LIMIT_SHOW */

static void fail(const char *what, const char *detail) {
    fprintf(stderr, "Error: osdi_limit: %s%s%s\n", what, detail ? ": " : "", detail ? detail : "");
    exit(1);
}

/* Copy a data symbol of the kit's library (its size from the symbol table) into dst. */
static void copy_table(void *lib, const char *name, void *dst, size_t cap) {
    void *src = dlsym(lib, name);
    if (!src) fail("the kit's OSDI library has no symbol", name);
    Dl_info info;
    const ElfW(Sym) *sym = NULL;
    if (!dladdr1(src, &info, (void **)&sym, RTLD_DL_SYMENT) || !sym) fail("no symbol-table entry for", name);
    size_t size = sym->st_size;
    if (size == 0 || size > cap) fail("unexpected table size for", name);
    memcpy(dst, src, size);
}

static uint32_t read_u32(void *lib, const char *name) {
    uint32_t *p = dlsym(lib, name);
    if (!p) fail("the kit's OSDI library has no symbol", name);
    return *p;
}

/* ---- clamping ------------------------------------------------------------------------------------------ */
#define MAX_NODES 32

typedef struct {
    uint32_t n;
    uint32_t idx[MAX_NODES];
    double old[MAX_NODES];
} Saved;

/* Clamp this instance's node voltages in x; returns the number clamped, with what to restore in s. */
static uint32_t clamp(void *inst, double *x, Saved *s) {
    const uint32_t *map = (const uint32_t *)((char *)inst + head->node_mapping_offset);
    s->n = 0;
    uint32_t clamped = 0;
    for (uint32_t i = 0; i < head->num_nodes; i++) {
        if (!is_volt[i]) continue;
        uint32_t k = map[i];
        if (k == 0 || k == UINT32_MAX) continue; /* ground, or not mapped */
        double v = x[k];
        if (v < LIM_LO || v > LIM_HI || v != v) {
            s->idx[s->n] = k;
            s->old[s->n] = v;
            s->n++;
            x[k] = (v > LIM_HI) ? LIM_HI : LIM_LO; /* a NaN goes to the low end */
            clamped++;
        }
    }
    return clamped;
}

static void restore(double *x, const Saved *s) {
    for (uint32_t j = s->n; j-- > 0;) x[s->idx[j]] = s->old[j];
}

static uint32_t lim_eval(void *handle, void *inst, void *model, SimInfo *info) {
    if (kit_log) *kit_log = osdi_log;
    if (info->flags & ANALYSIS_TRAN) info->flags &= ~(CALC_OP | CALC_NOISE);
    Saved s;
    uint32_t clamped = clamp(inst, info->prev_solve, &s);
    n_evals++;
    if (clamped) n_limited++;
    if (clamped && (info->flags & ANALYSIS_TRAN)) n_limited_tran++;
    uint32_t ret = kit_eval(handle, inst, model, info);
    restore(info->prev_solve, &s);
    return clamped ? (ret | EVAL_RET_FLAG_LIM) : ret;
}

static void lim_rhs_dc(void *inst, void *model, double *dst, double *prev_solve) {
    Saved s;
    clamp(inst, prev_solve, &s);
    kit_rhs_dc(inst, model, dst, prev_solve);
    restore(prev_solve, &s);
}

static void lim_rhs_tran(void *inst, void *model, double *dst, double *prev_solve, double alpha) {
    Saved s;
    clamp(inst, prev_solve, &s);
    kit_rhs_tran(inst, model, dst, prev_solve, alpha);
    restore(prev_solve, &s);
}

__attribute__((destructor)) static void show_counts(void) {
    if (getenv("JARLO_OSDI_LIMIT_SHOW"))
        fprintf(stderr, "osdi_limit: %lu evaluations, %lu limited (%lu in transient steps)\n", n_evals, n_limited,
                n_limited_tran);
}

__attribute__((constructor)) static void load_kit(void) {
    char path[4096];
    const char *given = getenv("JARLO_KIT_OSDI");
    if (given && *given) {
        snprintf(path, sizeof path, "%s", given);
    } else {
        const char *pdk = getenv("PDK_ROOT");
        if (!pdk || !*pdk) fail("neither JARLO_KIT_OSDI nor PDK_ROOT is set", NULL);
        snprintf(path, sizeof path, "%s/asap7/models/osdi/bsimcmg.osdi", pdk);
    }
    void *lib = dlopen(path, RTLD_NOW | RTLD_LOCAL);
    if (!lib) fail("cannot open the kit's OSDI library", dlerror());

    OSDI_VERSION_MAJOR = read_u32(lib, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = read_u32(lib, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = read_u32(lib, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = read_u32(lib, "OSDI_DESCRIPTOR_SIZE");
    OSDI_NATURES_LEN = read_u32(lib, "OSDI_NATURES_LEN");
    OSDI_DISCIPLINES_LEN = read_u32(lib, "OSDI_DISCIPLINES_LEN");
    OSDI_ATTRIBUTES_LEN = read_u32(lib, "OSDI_ATTRIBUTES_LEN");
    if (OSDI_NUM_DESCRIPTORS != 1) fail("expected one descriptor in the kit's library", NULL);
    if (OSDI_DESCRIPTOR_SIZE < sizeof(DescriptorHead)) fail("the kit's descriptor is smaller than expected", NULL);
    copy_table(lib, "OSDI_DESCRIPTORS", OSDI_DESCRIPTORS, sizeof OSDI_DESCRIPTORS);
    copy_table(lib, "OSDI_NATURES", OSDI_NATURES, sizeof OSDI_NATURES);
    copy_table(lib, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, sizeof OSDI_DISCIPLINES);
    copy_table(lib, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, sizeof OSDI_ATTRIBUTES);
    kit_log = dlsym(lib, "osdi_log");

    DescriptorHead *d = (DescriptorHead *)OSDI_DESCRIPTORS;
    if (!d->name || strncmp(d->name, "bsimcmg", 7) != 0) fail("the kit's descriptor is not bsimcmg", d->name);
    if (d->num_nodes > MAX_NODES) fail("too many nodes in the kit's descriptor", NULL);
    is_volt = calloc(d->num_nodes, 1);
    if (!is_volt) fail("out of memory", NULL);
    for (uint32_t i = 0; i < d->num_nodes; i++) {
        const Node *n = &d->nodes[i];
        is_volt[i] = !n->is_flow && n->units && strcmp(n->units, "V") == 0;
    }
    kit_eval = d->eval;
    kit_rhs_dc = d->load_spice_rhs_dc;
    kit_rhs_tran = d->load_spice_rhs_tran;
    if (!kit_eval || !kit_rhs_dc || !kit_rhs_tran) fail("the kit's descriptor lacks eval or rhs functions", NULL);
    d->eval = lim_eval;
    d->load_spice_rhs_dc = lim_rhs_dc;
    d->load_spice_rhs_tran = lim_rhs_tran;
    head = d;
    if (getenv("JARLO_OSDI_LIMIT_SHOW")) {
        for (uint32_t i = 0; i < d->num_nodes; i++)
            fprintf(stderr, "osdi_limit: node %u %s [%s]%s\n", i, d->nodes[i].name,
                    d->nodes[i].units ? d->nodes[i].units : "", is_volt[i] ? " limited" : "");
    }
}
