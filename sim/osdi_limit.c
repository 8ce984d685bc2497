/* BSIM-CMG with Newton limiting and bypass */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <link.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* Clamp window: every real node voltage of Jarlo's decks lies inside (supplies 0.665-0.735 V) */
#define LIM_LO (-0.35)
#define LIM_HI 1.1

/* Bypass tolerance (V), ngspice's vntol: at 10 uV the whole loop's edges moved 4x as far as a 1 % reltol change */
#define BYPASS_TOL 1e-6

/* Shortest time step (s) with bypass. The tangent's small charge error is divided by the step, and where ngspice
 * cuts the step to retry a point it would stall there (the pump's regulated cascode at a pulse edge: "timestep
 * too small"); below this step every instance is evaluated, as without bypass. */
#define BYPASS_MIN_STEP 1e-13

/* sim-info flags and eval return flags of the OSDI interface */
#define CALC_RESIST_RESIDUAL 1u
#define CALC_REACT_RESIDUAL 2u
#define CALC_RESIST_JACOBIAN 4u
#define CALC_REACT_JACOBIAN 8u
#define CALC_NOISE 16u
#define CALC_OP 32u
#define INIT_LIM 512u
#define ANALYSIS_TRAN 8192u
#define ANALYSIS_IC 16384u
#define ANALYSIS_STATIC 32768u
#define EVAL_RET_FLAG_LIM 1u
#define JACOBIAN_ENTRY_RESIST 4u
#define JACOBIAN_ENTRY_REACT 8u

/* transient evaluations whose results may stand in for a later iteration's */
#define REUSE_NEEDS (ANALYSIS_TRAN | CALC_RESIST_RESIDUAL | CALC_REACT_RESIDUAL | CALC_RESIST_JACOBIAN | \
                     CALC_REACT_JACOBIAN)
#define REUSE_BARS (ANALYSIS_IC | ANALYSIS_STATIC | INIT_LIM | CALC_OP | CALC_NOISE)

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

typedef struct {
    uint32_t node_1;
    uint32_t node_2;
    uint32_t react_ptr_off;
    uint32_t flags;
} JacobianEntry;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, SimInfo *info);
typedef void (*rhs_dc_fn)(void *inst, void *model, double *dst, double *prev_solve);
typedef void (*rhs_tran_fn)(void *inst, void *model, double *dst, double *prev_solve, double alpha);
typedef void (*write_jacobian_fn)(void *inst, void *model, double *dst);

/* The descriptor's leading fields of OSDI 0.4, in the interface's order; the copy holds the whole descriptor. */
typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    JacobianEntry *jacobian_entries;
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
    void *load_jacobian_resist;
    void *load_jacobian_react;
    void *load_jacobian_tran;
    void *given_flag_model;
    void *given_flag_instance;
    uint32_t num_resistive_jacobian_entries;
    uint32_t num_reactive_jacobian_entries;
    write_jacobian_fn write_jacobian_array_resist;
    write_jacobian_fn write_jacobian_array_react;
} DescriptorHead;

/* Exported tables, the kit's copied at load */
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

#define MAX_NODES 32
#define MAX_ENTRIES 256

/* Last real evaluation of one instance */
typedef struct {
    double volt[MAX_NODES];
    double resist[MAX_NODES];
    double react[MAX_NODES];
    uint32_t flags;
    uint32_t reusable;
} Record;

static void **kit_log;
static eval_fn kit_eval;
static rhs_dc_fn kit_rhs_dc;
static rhs_tran_fn kit_rhs_tran;
static const DescriptorHead *head;
static unsigned char *is_volt;
static uint32_t record_offset;
static uint32_t resist_row[MAX_ENTRIES], resist_col[MAX_ENTRIES], react_row[MAX_ENTRIES], react_col[MAX_ENTRIES];
static double jacobian[MAX_ENTRIES];

/* counts, printed at exit with JARLO_OSDI_LIMIT_SHOW */
static unsigned long n_evals, n_bypassed, n_limited, n_limited_tran;

static void fail(const char *what, const char *detail) {
    fprintf(stderr, "Error: osdi_limit: %s%s%s\n", what, detail ? ": " : "", detail ? detail : "");
    exit(1);
}

/* Copy a data symbol of the kit's library, its size from the symbol table. */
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

static const uint32_t *node_map(void *inst) {
    return (const uint32_t *)((char *)inst + head->node_mapping_offset);
}

static double *slot(void *inst, uint32_t offset) {
    return (double *)((char *)inst + offset);
}

static Record *record_of(void *inst) {
    return (Record *)((char *)inst + record_offset);
}

/* ---- clamping ------------------------------------------------------------------------------------------ */

/* Clamping writes the shared solution vector for the length of one call, and bypass works in one scratch array,
 * so both need ngspice on one thread (`set num_threads=1`, as every Jarlo bench sets). */
typedef struct {
    uint32_t n;
    uint32_t idx[MAX_NODES];
    double old[MAX_NODES];
} Saved;

/* Clamp this instance's node voltages in x; returns the number clamped, with what to restore in s. */
static uint32_t clamp(void *inst, double *x, Saved *s) {
    const uint32_t *map = node_map(inst);
    s->n = 0;
    uint32_t clamped = 0;
    for (uint32_t i = 0; i < head->num_nodes; i++) {
        if (!is_volt[i]) continue;
        uint32_t k = map[i];
        if (k == 0 || k == UINT32_MAX) continue;
        double v = x[k];
        if (v < LIM_LO || v > LIM_HI || v != v) {
            s->idx[s->n] = k;
            s->old[s->n] = v;
            s->n++;
            /* a NaN goes to the low end */
            x[k] = (v > LIM_HI) ? LIM_HI : LIM_LO;
            clamped++;
        }
    }
    return clamped;
}

static void restore(double *x, const Saved *s) {
    for (uint32_t j = s->n; j-- > 0;) x[s->idx[j]] = s->old[j];
}

/* ---- bypass -------------------------------------------------------------------------------------------- */
static double time_now = -1.0, time_before = -1.0;

static int can_bypass(void *inst, const Record *r, const SimInfo *info) {
    if (!r->reusable || info->flags != r->flags || !(info->abstime > 0)) return 0;
    if (!(time_now - time_before >= BYPASS_MIN_STEP)) return 0;
    const double *x = info->prev_solve;
    const uint32_t *map = node_map(inst);
    for (uint32_t i = 0; i < head->num_nodes; i++) {
        uint32_t k = map[i];
        if (k == 0 || k == UINT32_MAX) continue;
        double v = x[k];
        if (!(fabs(v - r->volt[i]) <= BYPASS_TOL)) return 0;
        if (is_volt[i] && (v < LIM_LO || v > LIM_HI)) return 0;
    }
    return 1;
}

static void remember(void *inst, Record *r, const double *x, uint32_t flags, int reusable) {
    const uint32_t *map = node_map(inst);
    for (uint32_t i = 0; i < head->num_nodes; i++) {
        uint32_t k = map[i];
        const Node *n = &head->nodes[i];
        r->volt[i] = (k == UINT32_MAX) ? 0.0 : x[k];
        r->resist[i] = (n->resist_residual_off == UINT32_MAX) ? 0.0 : *slot(inst, n->resist_residual_off);
        r->react[i] = (n->react_residual_off == UINT32_MAX) ? 0.0 : *slot(inst, n->react_residual_off);
    }
    r->flags = flags;
    r->reusable = reusable;
}

/* Move the stored residuals along the last evaluation's Jacobian to the present iterate x. */
static void extrapolate(void *inst, void *model, const Record *r, const double *x) {
    const uint32_t *map = node_map(inst);
    double delta[MAX_NODES], resist[MAX_NODES], react[MAX_NODES];
    for (uint32_t i = 0; i < head->num_nodes; i++) {
        uint32_t k = map[i];
        delta[i] = (k == 0 || k == UINT32_MAX) ? 0.0 : x[k] - r->volt[i];
        resist[i] = r->resist[i];
        react[i] = r->react[i];
    }

    head->write_jacobian_array_resist(inst, model, jacobian);
    for (uint32_t e = 0; e < head->num_resistive_jacobian_entries; e++)
        resist[resist_row[e]] += jacobian[e] * delta[resist_col[e]];

    head->write_jacobian_array_react(inst, model, jacobian);
    for (uint32_t e = 0; e < head->num_reactive_jacobian_entries; e++)
        react[react_row[e]] += jacobian[e] * delta[react_col[e]];

    for (uint32_t i = 0; i < head->num_nodes; i++) {
        const Node *n = &head->nodes[i];
        if (n->resist_residual_off != UINT32_MAX) *slot(inst, n->resist_residual_off) = resist[i];
        if (n->react_residual_off != UINT32_MAX) *slot(inst, n->react_residual_off) = react[i];
    }
}

/* ---- the replaced functions ---------------------------------------------------------------------------- */

/*
 * ngspice gives OSDI devices no voltage limiting, and the kit's model exports no limit table: one wild Newton
 * iterate can put tens of volts on a small node, BSIM-CMG returns NaN and the run ends "timestep too small"
 * (design review WL-1). Clamp the iterate to the window and flag the iteration as not converged, so that no
 * clamped iterate is ever accepted.
 *
 * A transient iteration in which no node of the instance has moved more than BYPASS_TOL since its last real
 * evaluation skips the kit's eval: the stored residuals are moved along that evaluation's Jacobian to the
 * present iterate, so the loads see the model's tangent and the charges that ngspice copies into its state
 * vector stay the tangent's too. The kit's model has no states and no bound_step, which would need more.
 * ngspice's transient operating point (the fallback after gmin and source stepping) runs transient steps
 * with the time held at 0: bypass stays out of it, as out of every operating point.
 */
static uint32_t lim_eval(void *handle, void *inst, void *model, SimInfo *info) {
    if (kit_log) *kit_log = osdi_log;
    /* drop operating-point outputs and noise in a transient: unused there, a tenth of the run time */
    if (info->flags & ANALYSIS_TRAN) info->flags &= ~(CALC_OP | CALC_NOISE);
    n_evals++;

    /* track the step: a retried point comes back earlier than the one before it */
    if (info->abstime != time_now) {
        time_before = time_now;
        time_now = info->abstime;
    }

    /* reuse the last evaluation where no node has moved past BYPASS_TOL */
    Record *r = record_of(inst);
    if (can_bypass(inst, r, info)) {
        extrapolate(inst, model, r, info->prev_solve);
        n_bypassed++;
        return 0;
    }

    /* evaluate at the clamped iterate and remember the result */
    Saved s;
    uint32_t clamped = clamp(inst, info->prev_solve, &s);
    if (clamped) n_limited++;
    if (clamped && (info->flags & ANALYSIS_TRAN)) n_limited_tran++;
    uint32_t ret = kit_eval(handle, inst, model, info);
    int reusable = !clamped && ret == 0 && info->abstime > 0 && (info->flags & REUSE_NEEDS) == REUSE_NEEDS &&
                   !(info->flags & REUSE_BARS);
    remember(inst, r, info->prev_solve, info->flags, reusable);
    restore(info->prev_solve, &s);
    return clamped ? (ret | EVAL_RET_FLAG_LIM) : ret;
}

/* Clamp as eval did, so the right-hand side is linearised about the point the model was evaluated at. */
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
        fprintf(stderr, "osdi_limit: %lu evaluations, %lu bypassed, %lu limited (%lu in transient steps)\n", n_evals,
                n_bypassed, n_limited, n_limited_tran);
}

/* ---- load ---------------------------------------------------------------------------------------------- */

/* List the row and column of each entry of the dense Jacobian array that has the given flag. */
static uint32_t dense_entries(const DescriptorHead *d, uint32_t flag, uint32_t *row, uint32_t *col) {
    uint32_t n = 0;
    for (uint32_t e = 0; e < d->num_jacobian_entries; e++) {
        const JacobianEntry *j = &d->jacobian_entries[e];
        if (!(j->flags & flag)) continue;
        if (n == MAX_ENTRIES || j->node_1 >= d->num_nodes || j->node_2 >= d->num_nodes)
            fail("unexpected Jacobian entries in the kit's descriptor", NULL);
        row[n] = j->node_1;
        col[n] = j->node_2;
        n++;
    }
    return n;
}

__attribute__((constructor)) static void load_kit(void) {
    /* open the kit's library: JARLO_KIT_OSDI, else the kit under PDK_ROOT */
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

    /* copy the kit's tables byte for byte, so that ngspice sees the kit's descriptor, natures and version */
    OSDI_VERSION_MAJOR = read_u32(lib, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = read_u32(lib, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = read_u32(lib, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = read_u32(lib, "OSDI_DESCRIPTOR_SIZE");
    OSDI_NATURES_LEN = read_u32(lib, "OSDI_NATURES_LEN");
    OSDI_DISCIPLINES_LEN = read_u32(lib, "OSDI_DISCIPLINES_LEN");
    OSDI_ATTRIBUTES_LEN = read_u32(lib, "OSDI_ATTRIBUTES_LEN");
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4) fail("the kit's library is not OSDI 0.4", NULL);
    if (OSDI_NUM_DESCRIPTORS != 1) fail("expected one descriptor in the kit's library", NULL);
    if (OSDI_DESCRIPTOR_SIZE < sizeof(DescriptorHead)) fail("the kit's descriptor is smaller than expected", NULL);
    copy_table(lib, "OSDI_DESCRIPTORS", OSDI_DESCRIPTORS, sizeof OSDI_DESCRIPTORS);
    copy_table(lib, "OSDI_NATURES", OSDI_NATURES, sizeof OSDI_NATURES);
    copy_table(lib, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, sizeof OSDI_DISCIPLINES);
    copy_table(lib, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, sizeof OSDI_ATTRIBUTES);
    kit_log = dlsym(lib, "osdi_log");

    /* check what limiting and bypass rely on */
    DescriptorHead *d = (DescriptorHead *)OSDI_DESCRIPTORS;
    if (!d->name || strncmp(d->name, "bsimcmg", 7) != 0) fail("the kit's descriptor is not bsimcmg", d->name);
    if (d->num_nodes > MAX_NODES) fail("too many nodes in the kit's descriptor", NULL);
    if (d->num_states != 0 || d->bound_step_offset != UINT32_MAX)
        fail("the kit's model has states or a bound step, which bypass does not handle", NULL);
    if (!d->eval || !d->load_spice_rhs_dc || !d->load_spice_rhs_tran || !d->write_jacobian_array_resist ||
        !d->write_jacobian_array_react)
        fail("the kit's descriptor lacks eval, rhs or Jacobian-array functions", NULL);
    for (uint32_t i = 0; i < d->num_nodes; i++)
        if (d->nodes[i].resist_limit_rhs_off != UINT32_MAX || d->nodes[i].react_limit_rhs_off != UINT32_MAX)
            fail("the kit's model has limit right-hand sides, which bypass does not handle", d->nodes[i].name);
    if (dense_entries(d, JACOBIAN_ENTRY_RESIST, resist_row, resist_col) != d->num_resistive_jacobian_entries ||
        dense_entries(d, JACOBIAN_ENTRY_REACT, react_row, react_col) != d->num_reactive_jacobian_entries)
        fail("the kit's Jacobian entry flags do not match its array sizes", NULL);

    is_volt = calloc(d->num_nodes, 1);
    if (!is_volt) fail("out of memory", NULL);
    for (uint32_t i = 0; i < d->num_nodes; i++) {
        const Node *n = &d->nodes[i];
        is_volt[i] = !n->is_flow && n->units && strcmp(n->units, "V") == 0;
    }

    /* Grow the instance by one record: ngspice allocates instance_size bytes for the model's data and puts its
     * own after them, so the record sits between the two, out of the kit's reach. */
    record_offset = (d->instance_size + 15u) & ~15u;
    d->instance_size = record_offset + ((sizeof(Record) + 15u) & ~(uint32_t)15u);

    /* put the wrappers in */
    kit_eval = d->eval;
    kit_rhs_dc = d->load_spice_rhs_dc;
    kit_rhs_tran = d->load_spice_rhs_tran;
    d->eval = lim_eval;
    d->load_spice_rhs_dc = lim_rhs_dc;
    d->load_spice_rhs_tran = lim_rhs_tran;
    head = d;

    /* show the nodes and which of them are limited */
    if (getenv("JARLO_OSDI_LIMIT_SHOW")) {
        for (uint32_t i = 0; i < d->num_nodes; i++)
            fprintf(stderr, "osdi_limit: node %u %s [%s]%s\n", i, d->nodes[i].name,
                    d->nodes[i].units ? d->nodes[i].units : "", is_volt[i] ? " limited" : "");
    }
}
